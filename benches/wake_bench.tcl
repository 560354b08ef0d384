#!/usr/bin/env tclsh
# Wake-up at one corner under rs_seq (modes wake, wake0, iq), or the figures of a finished
# run with --read DIR MODE VDD.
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
    }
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

# the figures of a finished run's folder: final.log, wake.log and wake.dat
proc wake::read {folder name vdd} {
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
    set parameters [list t_en $t_en gain_code $code t_stop $t_stop]
    foreach tag [dict get $mode tags] {
        lappend parameters vout${tag}_final [measure::figure $final vout${tag}_final]
    }
    deck::write wake "$name: wake-up at code $code, $env(SIGNOFF_CORNER)" \
        $parameters $root/benches/include/[dict get $mode transient]
    set transient [deck::run wake]
    return [figures $name $env(SIGNOFF_VDD) $final $transient [measure::columns wake.dat]]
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
                error "usage: wake_bench.tcl wake|wake0|iq"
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
