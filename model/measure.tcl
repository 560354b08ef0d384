# Measurements of the model bench, on ngspice logs and on waveforms written as columns
# (a header line of names, then one sample a line, time first). Each proc raises an error
# on input it cannot read, so that the bench fails rather than printing a figure.

namespace eval measure {}

# figures echoed as "name = number", the last value of a name printed twice
proc measure::figures {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$file: $name is not a number: $value"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}

# columns of a waveform file as a dict of lists, keyed by the header's names
proc measure::columns {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    set names [lindex $lines 0]
    if {[llength $names] < 2} {
        error "$file: no header of names"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$file: a line has [llength $line] values for [llength $names] names"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$file: $name is not a number: $value"
            }
            dict lappend result $name $value
        }
        incr count
    }
    if {$count < 2} {
        error "$file: fewer than two samples"
    }
    return $result
}

proc measure::column {columns name} {
    if {![dict exists $columns $name]} {
        error "column $name is missing"
    }
    return [dict get $columns $name]
}

# Settling as the wake benches take it: the last sample after t_en at which the value
# differs from final by more than tolerance, less t_en, or 0 when there is none.
proc measure::settle {times values final t_en {tolerance 0.02}} {
    set last 0.0
    foreach t $times v $values {
        if {abs($v - $final) > $tolerance && $t > $last} {
            set last $t
        }
    }
    if {$last > $t_en} {
        return [expr {$last - $t_en}]
    }
    return 0.0
}

# First time at or after t_from at which the value reaches level (from below for a positive
# level, from above for a negative one), interpolated between samples
proc measure::crossing {times values level {t_from 0.0}} {
    set sign [expr {$level < 0 ? -1.0 : 1.0}]
    set t_previous {}
    foreach t $times v $values {
        if {$t < $t_from} {
            continue
        }
        if {$sign * $v >= $sign * $level} {
            if {$t_previous eq {}} {
                return $t
            }
            return [expr {$t_previous + ($t - $t_previous) * ($level - $v_previous) / ($v - $v_previous)}]
        }
        set t_previous $t
        set v_previous $v
    }
    error "the value never reaches $level after $t_from"
}

# value of a sampled column at time t, interpolated
proc measure::at {times values t} {
    set t_previous {}
    foreach t_sample $times v $values {
        if {$t_sample >= $t} {
            if {$t_previous eq {} || $t_sample == $t} {
                return $v
            }
            return [expr {$v_previous + ($v - $v_previous) * ($t - $t_previous) / ($t_sample - $t_previous)}]
        }
        set t_previous $t_sample
        set v_previous $v
    }
    error "no sample at $t"
}

# The end of the start-up in the power-down-to-active run (columns time, vout, v1, vsrv,
# vsum): once the output has reached half the amplified offset after pd falls, the first
# time at which the integrator's summing nodes are back within 5 mV of each other (10 mV at
# the output through kinj a2, half the settling band). Each state there is returned as a
# fraction of its settled value, the integrator's as the voltage across its capacitors.
proc measure::start_state {columns t_pd a1 a2 kinj vin {tolerance 0.005}} {
    set times [column $columns time]
    set vsum [column $columns vsum]
    set t_cross [crossing $times [column $columns vout] [expr {0.5 * $a1 * $a2 * $vin}] $t_pd]
    set margin {}
    foreach v $vsum {
        lappend margin [expr {$tolerance - abs($v)}]
    }
    set t_end [crossing $times $margin 0.0 $t_cross]
    set v1 [at $times [column $columns v1] $t_end]
    set vout [at $times [column $columns vout] $t_end]
    set vcap [expr {[at $times [column $columns vsrv] $t_end] - [at $times $vsum $t_end]}]
    return [dict create \
        t_start [expr {$t_end - $t_pd}] \
        start_v1 [expr {-$v1 / ($a1 * $vin)}] \
        start_vout [expr {$vout / ($a1 * $a2 * $vin)}] \
        start_vsrv [expr {-$vcap * $kinj / ($a1 * $vin)}]]
}

# The model's parameters from the block runs' figures: stage 1 per g1 from codes 0, 1, 4
# and 5, stage 2 and the integrator per g2 from codes 0 and 5. At the 30 dB operating point
# stage 1 holds v1 = -(a1 vin + kinj vsrv), and the integrator vsrv = -a0_int vout.
proc measure::parameters {figures} {
    set result [dict create]
    foreach index {0 1 2 3} code {0 1 4 5} {
        dict set result a1_$index [figure $figures a1_rx$code]
        dict set result fp1_$index [figure $figures fp1_rx$code]
    }
    foreach index {0 1} code {0 5} {
        dict set result a2_$index [figure $figures a2_rx$code]
        dict set result fp2_$index [figure $figures fp2_rx$code]
        dict set result tau_acq_$index [figure $figures tau_acq$code]
        dict set result tau_rx_$index [figure $figures tau_rx$code]
        dict set result fp_acq_$index [figure $figures fp_int_acq$code]
        dict set result fp_rx_$index [figure $figures fp_int_rx$code]
    }
    set vin [figure $figures vin_dc]
    set v1 [figure $figures v1_dc]
    set vsrv [figure $figures vsrv_dc]
    set vout [figure $figures vout_dc]
    dict set result kinj [expr {-($v1 + [figure $figures a1_rx5] * $vin) / $vsrv}]
    dict set result a0_int [expr {-$vsrv / $vout}]
    foreach name {swing1 swing2 swing_srv slew1 slew2 vout_pd step_rx} {
        dict set result $name [figure $figures $name]
    }
    return $result
}

# command line, for the tests:
#   tclsh measure.tcl settle FILE COLUMN FINAL T_EN
#   tclsh measure.tcl crossing FILE COLUMN LEVEL T_FROM
#   tclsh measure.tcl parameters LOG
#   tclsh measure.tcl start FILE T_PD A1 A2 KINJ VIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            settle {
                lassign [lrange $argv 1 end] file name final t_en
                set columns [measure::columns $file]
                set time_name [lindex [dict keys $columns] 0]
                puts [measure::settle [measure::column $columns $time_name] \
                          [measure::column $columns $name] $final $t_en]
            }
            crossing {
                lassign [lrange $argv 1 end] file name level t_from
                set columns [measure::columns $file]
                set time_name [lindex [dict keys $columns] 0]
                puts [measure::crossing [measure::column $columns $time_name] \
                          [measure::column $columns $name] $level $t_from]
            }
            start {
                lassign [lrange $argv 1 end] file t_pd a1 a2 kinj vin
                dict for {name value} [measure::start_state [measure::columns $file] $t_pd $a1 $a2 $kinj $vin] {
                    puts "$name $value"
                }
            }
            parameters {
                dict for {name value} [measure::parameters [measure::figures [lindex $argv 1]]] {
                    puts "$name $value"
                }
            }
            default {
                error "usage: measure.tcl settle|crossing|start|parameters ..."
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
