#!/usr/bin/env tclsh
# Parallel MOS fingers of an extracted netlist merged into one instance each:
#   tclsh layout/merge_fingers.tcl IN.spice OUT.spice
#
# Magic writes every finger as a device of its own, and the kit expands each into its own copy
# of some 60 model bins, so a drawn leaf costs more to expand than to solve. Fingers merge when
# they share model, gate, bulk and every parameter but the junctions, and join the same two
# nets in either orientation. The merged instance keeps the finger's w, so the kit picks the
# same bin and applies its narrow-width corner shift of Vth (a factor in 1/w) as to each
# finger. N fingers become m = N copies with the kit's mult = N: ngspice gives copies made
# with m one mismatch draw, and mult makes the kit scale it by 1/sqrt(l w mult), the area of
# all N fingers. Summing W into one wide device instead would move that corner shift.
#
# Fingers alternate drain and source, so junction areas and perimeters are summed by net, not
# by pin (a finger drawn the other way round gives its ad to the merged source), then shared
# out over the m copies.

namespace eval merge {
    variable junction {ad as pd ps}
}

# lines of a SPICE file with continuations joined
proc merge::read_lines {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a number as Magic writes them (um and um2, with SPICE's scale suffixes: 2.54884k)
proc merge::number {text line} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f)?$} \
            $text -> mantissa suffix]} {
        error "not a number: '$text' in: $line"
    }
    if {$suffix eq {}} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc merge::format_number {value} {
    set text [format %.9g $value]
    if {[string first e $text] >= 0} {
        set text [format %.10f $value]
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# A MOS instance (X name d g s b model key=value ...) as a dict, or {} for any other line.
# A model whose name has "fet" and four nets before it is a MOS; one without w, l and the
# four junction values is refused, because its merge would lose them, and so is one that
# is already multiplied.
proc merge::device {line} {
    variable junction
    set tokens [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $tokens 0]]} {
        return {}
    }
    set positional {}
    set parameters [dict create]
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] > 0} {
            error "a net or model after a parameter in: $line"
        } else {
            lappend positional $token
        }
    }
    set model [lindex $positional end]
    if {[llength $positional] != 5 || ![string match -nocase *fet* $model]} {
        return {}
    }
    foreach key [list w l {*}$junction] {
        if {![dict exists $parameters $key]} {
            error "MOS without $key: $line"
        }
        merge::number [dict get $parameters $key] $line
    }
    if {[dict exists $parameters m] || [dict exists $parameters mult]} {
        error "MOS already multiplied (m or mult): $line"
    }
    lassign $positional drain gate source bulk
    return [dict create name [lindex $tokens 0] drain $drain gate $gate source $source \
        bulk $bulk model $model parameters $parameters]
}

# fingers that may merge share this key: the nets as an unordered pair, and every parameter
# but the junctions
proc merge::key {device} {
    variable junction
    set others [dict remove [dict get $device parameters] {*}$junction]
    set nets [lsort [list [dict get $device drain] [dict get $device source]]]
    return [list [dict get $device model] [dict get $device gate] [dict get $device bulk] \
        $nets [lsort -stride 2 -index 0 $others]]
}

# one instance from its fingers, oriented as the first, junctions summed by net and shared
# out over the copies
proc merge::combine {fingers} {
    set first [lindex $fingers 0]
    set drain [dict get $first drain]
    set source [dict get $first source]
    set copies [llength $fingers]
    set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach finger $fingers {
        set parameters [dict get $finger parameters]
        if {[dict get $finger drain] eq $drain} {
            set map {ad ad as as pd pd ps ps}
        } else {
            set map {ad as as ad pd ps ps pd}
        }
        foreach {to from} $map {
            set value [merge::number [dict get $parameters $from] {}]
            dict set sums $to [expr {[dict get $sums $to] + $value}]
        }
    }
    set parameters [dict get $first parameters]
    if {$copies > 1} {
        foreach key {ad as pd ps} {
            dict set parameters $key [merge::format_number [expr {[dict get $sums $key] / $copies}]]
        }
        dict set parameters mult $copies
        dict set parameters m $copies
    }
    set line "[dict get $first name] $drain [dict get $first gate] $source"
    append line " [dict get $first bulk] [dict get $first model]"
    dict for {key value} $parameters {
        append line " $key=$value"
    }
    return $line
}

# the netlist's lines with each group of parallel fingers written once, where its first
# finger stood, and a count of devices before and after
proc merge::netlist {lines} {
    set groups [dict create]
    set order {}
    foreach line $lines {
        set device [merge::device $line]
        if {$device eq {}} {
            lappend order [list line $line]
            continue
        }
        set key [merge::key $device]
        if {![dict exists $groups $key]} {
            lappend order [list group $key]
        }
        dict lappend groups $key $device
    }
    set result {}
    set before 0
    foreach entry $order {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend result $value
        } else {
            set fingers [dict get $groups $value]
            incr before [llength $fingers]
            lappend result [merge::combine $fingers]
        }
    }
    return [list $result $before [dict size $groups]]
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: merge_fingers.tcl IN.spice OUT.spice"
    }
    lassign $arguments input output
    lassign [merge::netlist [merge::read_lines $input]] lines before after
    if {$before == 0} {
        error "no MOS devices in $input"
    }
    if {![string match .subckt* [string tolower [lsearch -inline -regexp $lines {^\s*\.}]]]} {
        error "no .subckt in $input"
    }
    set channel [open $output.tmp w]
    puts $channel "* parallel fingers merged by layout/merge_fingers.tcl: $before MOS fingers as $after instances"
    puts $channel [join $lines \n]
    close $channel
    file rename -force $output.tmp $output
    puts "$input: $before MOS fingers merged into $after instances"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
