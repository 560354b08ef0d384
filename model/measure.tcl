# Measurements of the model bench, on ngspice logs and on waveforms written as columns
# (a header line of names, then one sample a line, time first). Each proc raises an error
# on input it cannot read, so that the bench fails rather than printing a figure.

namespace eval measure {}

# figures echoed as "name = number"; a name printed twice keeps its last value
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

# Settling as benches/include/settle.spice takes it: the last sample after t_en at which the
# value differs from final by more than tolerance, less t_en, or 0 when there is none.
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

# First time at or after t_from at which the value reaches level, rising for a positive
# level and falling for a negative one, interpolated between samples
proc measure::crossing {times values level {t_from 0.0}} {
    set sign [expr {$level < 0 ? -1.0 : 1.0}]
    set t_previous {}
    foreach t $times v $values {
        set above [expr {$sign * $v >= $sign * $level}]
        if {$t >= $t_from && $t_previous ne {}} {
            if {$above && !$previous_above} {
                return [expr {$t_previous + ($t - $t_previous) * ($level - $v_previous) / ($v - $v_previous)}]
            }
        }
        if {$t >= $t_from} {
            set t_previous $t
            set v_previous $v
            set previous_above $above
        }
    }
    error "the value never reaches $level after $t_from"
}

# command line, for the tests:
#   tclsh measure.tcl settle FILE COLUMN FINAL T_EN
#   tclsh measure.tcl crossing FILE COLUMN LEVEL T_FROM
#   tclsh measure.tcl figures FILE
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
            figures {
                dict for {name value} [measure::figures [lindex $argv 1]] {
                    puts "$name = $value"
                }
            }
            default {
                error "usage: measure.tcl settle|crossing|figures ..."
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
