#!/usr/bin/env tclsh
# Wake-up at one corner under rs_seq (modes wake, wake0, iq, and rewake, the wake after a
# short power-down), or the figures of a finished run with --read DIR MODE VDD.
#
# The co-simulated sequencer allows one analysis a run, so the receive-mode operating point
# that gives each output its final value is a deck of its own, ahead of the transient.

source [file join [file dirname [file dirname [file normalize [info script]]]] model deck.tcl]

namespace eval wake {
    variable t_en 1.0e-6
    variable t_stop 8.5e-6
    # gain code, the channels' tags (one channel has none) and the two decks' bodies
    variable modes {
        wake  {code 5 tags {{}} final wake_final.spice transient wake_transient.spice}
        wake0 {code 0 tags {{}} final wake_final.spice transient wake_transient.spice}
        iq    {code 5 tags {_i _q} final wake_pair_final.spice transient wake_pair_transient.spice}
        rewake {code 5 tags {{}} final wake_final.spice transient rewake_transient.spice}
    }

    # rewake: en falls at t_off, once the first wake has settled in receive, and stays low
    # for each of these times, one clock being the shortest that rs_seq takes; each run has
    # a folder of its own and lasts as long past its second edge as a wake does
    variable t_off 6.0e-6
    variable sleeps {clock 62.5e-9 500ns 0.5e-6 2us 2.0e-6}
}

# The times in power-down of the rewake runs, as label and seconds: the bench's own, or
# those that REWAKE_SLEEPS gives for a record run (make rewake-sweep)
proc wake::sleeps {} {
    global env
    variable sleeps
    if {![info exists env(REWAKE_SLEEPS)]} {
        return $sleeps
    }
    set result $env(REWAKE_SLEEPS)
    if {[llength $result] == 0 || [llength $result] % 2 != 0} {
        error "REWAKE_SLEEPS must hold pairs of a label and a time: $result"
    }
    foreach {label t_sleep} $result {
        if {![regexp {^[a-z0-9]+$} $label] || ![string is double -strict $t_sleep] || $t_sleep <= 0} {
            error "REWAKE_SLEEPS: $label $t_sleep is not a label and a time in seconds"
        }
    }
    return $result
}

proc wake::mode {name} {
    variable modes
    if {![dict exists $modes $name]} {
        error "unknown mode $name: not one of [dict keys $modes]"
    }
    return [dict get $modes $name]
}

# The bench's figures, in order, from the operating point's figures (vout<tag>_final), the
# transient's (tail3<tag>_vsd_min_mv, and pad_droop_mv for the pair) and the transient's
# columns (time, vout<tag>, ready). A channel whose output never leaves its final value after
# t_en fails the bench: the wake did not happen, or the final value is not this run's.
proc wake::figures {name vdd final transient columns} {
    variable t_en
    set tags [dict get [mode $name] tags]
    set times [measure::column $columns time]
    set result [dict create]
    set t_wake 0.0
    set tail3 {}
    foreach tag $tags {
        set value [measure::figure $final vout${tag}_final]
        set t [measure::settle $times [measure::column $columns vout$tag] $value $t_en]
        if {$t <= 0} {
            error "the output vout$tag never left its final value ($value V) after the enable edge"
        }
        dict set result final${tag}_mv [expr {$value * 1e3}]
        dict set result t_wake${tag}_us [expr {$t * 1e6}]
        set t_wake [expr {max($t_wake, $t)}]
        lappend tail3 [measure::figure $transient tail3${tag}_vsd_min_mv]
    }
    if {[llength $tags] > 1} {
        dict set result t_wake_us [expr {$t_wake * 1e6}]
    }
    set t_ready [measure::crossing $times [measure::column $columns ready] [expr {$vdd / 2.0}] $t_en]
    dict set result t_ready_us [expr {($t_ready - $t_en) * 1e6}]
    dict set result tail3_vsd_min_mv [tcl::mathfunc::min {*}$tail3]
    if {[llength $tags] > 1} {
        dict set result pad_droop_mv [measure::figure $transient pad_droop_mv]
    }
    return $result
}

# The figures of the wake after a short power-down, from the operating point's figures, one
# run's figures (tail3_vsd_min_mv, sum3_max_mv, c3_kept_pct, x3_end_mv) and columns (time,
# vout, ready). The first
# wake must leave the final value and come back to it before en falls, so that the run
# starts the second wake from receive and the final value is this run's. The second wake is
# timed from the second enable edge t_back, and ready must fall after t_off and rise again.
proc wake::rewake_figures {label vdd final transient columns t_back} {
    variable t_en
    variable t_off
    set times [measure::column $columns time]
    set vout [measure::column $columns vout]
    set value [measure::figure $final vout_final]

    set first_times {}
    set first_values {}
    foreach t $times v $vout {
        if {$t < $t_off} {
            lappend first_times $t
            lappend first_values $v
        }
    }
    set t_first [measure::settle $first_times $first_values $value $t_en]
    if {$t_first <= 0} {
        error "$label: the output never left its final value ($value V) after the first enable edge"
    }
    if {$t_en + $t_first >= [lindex $first_times end]} {
        error "$label: the first wake had not settled when en fell"
    }

    set ready [measure::column $columns ready]
    set t_down [measure::crossing $times [lmap v $ready {expr {$v - $vdd}}] [expr {-$vdd / 2.0}] $t_off]
    set t_ready [measure::crossing $times $ready [expr {$vdd / 2.0}] $t_down]

    set result [dict create]
    dict set result t_wake_${label}_us [expr {[measure::settle $times $vout $value $t_back] * 1e6}]
    dict set result t_ready_${label}_us [expr {($t_ready - $t_back) * 1e6}]
    dict set result tail3_vsd_min_${label}_mv [measure::figure $transient tail3_vsd_min_mv]
    dict set result sum3_max_${label}_mv [measure::figure $transient sum3_max_mv]
    dict set result c3_kept_${label}_pct [measure::figure $transient c3_kept_pct]
    dict set result x3_end_${label}_mv [measure::figure $transient x3_end_mv]
    return $result
}

proc wake::rewake_read {folder vdd} {
    variable t_off
    set sleeps [sleeps]
    deck::check_log [file join $folder final.log]
    set final [measure::figures [file join $folder final.log]]
    set result [dict create final_mv [expr {[measure::figure $final vout_final] * 1e3}]]
    foreach {label t_sleep} $sleeps {
        set run [file join $folder $label]
        deck::check_log [file join $run rewake.log]
        set figures [rewake_figures $label $vdd $final \
                         [measure::figures [file join $run rewake.log]] \
                         [measure::columns [file join $run rewake.dat]] [expr {$t_off + $t_sleep}]]
        set result [dict merge $result $figures]
    }
    return $result
}

# the figures of a finished run's folder: final.log, wake.log and wake.dat, or for rewake
# final.log and a folder for each time in power-down
proc wake::read {folder name vdd} {
    if {$name eq "rewake"} {
        return [rewake_read $folder $vdd]
    }
    foreach log {final wake} {
        deck::check_log [file join $folder $log.log]
    }
    return [figures $name $vdd [measure::figures [file join $folder final.log]] \
                [measure::figures [file join $folder wake.log]] \
                [measure::columns [file join $folder wake.dat]]]
}

# both decks in the current folder, then the figures
proc wake::run {name} {
    global env
    variable t_en
    variable t_stop
    set mode [mode $name]
    set root $deck::root
    set code [dict get $mode code]
    deck::spiceinit
    deck::write final "$name: receive operating point at code $code, $env(SIGNOFF_CORNER)" \
        [list gain_code $code] $root/benches/include/[dict get $mode final]
    set final [deck::run final]
    if {$name eq "rewake"} {
        return [rewake_run $code $final]
    }
    set parameters [list t_en $t_en gain_code $code t_stop $t_stop]
    foreach tag [dict get $mode tags] {
        lappend parameters vout${tag}_final [measure::figure $final vout${tag}_final]
    }
    deck::write wake "$name: wake-up at code $code, $env(SIGNOFF_CORNER)" \
        $parameters $root/benches/include/[dict get $mode transient]
    set transient [deck::run wake]
    return [figures $name $env(SIGNOFF_VDD) $final $transient [measure::columns wake.dat]]
}

# one transient a time in power-down, each in a folder of its own under the current one
proc wake::rewake_run {code final} {
    global env
    variable t_en
    variable t_off
    variable t_stop
    set sleeps [sleeps]
    set root $deck::root
    set here [pwd]
    set result [dict create final_mv [expr {[measure::figure $final vout_final] * 1e3}]]
    foreach {label t_sleep} $sleeps {
        file mkdir $label
        cd $label
        set t_back [expr {$t_off + $t_sleep}]
        deck::spiceinit
        deck::write rewake "rewake: wake-up at code $code after $label of power-down, $env(SIGNOFF_CORNER)" \
            [list t_en $t_en t_off $t_off t_sleep $t_sleep gain_code $code \
                 t_stop [expr {$t_back + $t_stop - $t_en}] vout_final [measure::figure $final vout_final]] \
            $root/benches/include/rewake_transient.spice
        set transient [deck::run rewake]
        set result [dict merge $result [rewake_figures $label $env(SIGNOFF_VDD) $final $transient \
                                            [measure::columns rewake.dat] $t_back]]
        cd $here
    }
    return $result
}

proc wake::show {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "--read"} {
            if {[llength $argv] != 4} {
                error "usage: wake_bench.tcl --read DIR MODE VDD"
            }
            lassign [lrange $argv 1 end] folder name vdd
            set figures [wake::read $folder $name $vdd]
        } else {
            if {[llength $argv] != 1} {
                error "usage: wake_bench.tcl wake|wake0|iq|rewake"
            }
            set name [lindex $argv 0]
            wake::mode $name
            foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
                if {![info exists env($variable)]} {
                    error "$variable is not set"
                }
            }
            cd $env(SIGNOFF_DIR)
            set figures [wake::run $name]
        }
    } message]} {
        puts stderr "wake bench: $message"
        exit 1
    }
    wake::show $figures
}
