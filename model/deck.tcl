# Decks of the command benches (model/model_bench.tcl, benches/wake_bench.tcl): each deck is
# written into the run's folder with signoff's header and netlist, its body flattened, and
# run by ngspice alone. Every proc raises an error on a failed run, so that a bench fails
# rather than printing a figure.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval deck {
    # the project's root, one folder above this file's
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ngspice's settings for every deck run in the current folder: one thread, as signoff's own
# decks run
proc deck::spiceinit {} {
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# Every include is copied into the deck with $ROOT spelled out, because ngspice expands
# $ROOT in an .include line but not in d_cosim's sim_args.
proc deck::flatten {file} {
    variable root
    set channel [open $file r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            append result "* $line\n" [flatten $path]
        } else {
            append result $line \n
        }
    }
    return $result
}

# ngspice lowercases a d_cosim model's sim_args, so a path through a checkout with capitals
# never reaches Icarus, which then leaves the bridges without ports and can hang the run. Each
# file named there is copied into the current folder and named alone.
proc deck::cosim_files {text} {
    foreach {match path} [regexp -all -inline {sim_args=\["([^"]+)"\]} $text] {
        set name [file tail $path]
        if {![file isfile $path]} {
            error "$path, named by a d_cosim model, is missing"
        }
        if {$name ne [string tolower $name]} {
            error "$path: ngspice would lowercase the name $name"
        }
        if {[file normalize $name] ne [file normalize $path]} {
            file copy -force $path $name
        }
        set text [string map [list $match "sim_args=\[\"$name\"\]"] $text]
    }
    return $text
}

# NAME.sp in the current folder: the title, signoff's header and netlist, the parameters as
# .param lines and the body flattened, with its co-simulated files beside it
proc deck::write {name title parameters body} {
    global env
    set text [cosim_files [flatten $body]]
    set channel [open $name.sp w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    foreach {parameter value} $parameters {
        puts $channel ".param $parameter=$value"
    }
    puts -nonewline $channel $text
    puts $channel ".end"
    close $channel
}

# runs NAME.sp into NAME.log and returns the figures that it echoed
proc deck::run {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice $name failed: $message"
    }
    check_log $name.log
    return [measure::figures $name.log]
}

# an ngspice log in which a line reports an error, an aborted run, a step too small or a
# co-simulator that never started
proc deck::check_log {file} {
    set channel [open $file r]
    set log [read $channel]
    close $channel
    set failures {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small}
    append failures {|unable to open input file|mismatched xspice/co-simulator}
    foreach line [split $log \n] {
        if {[regexp -nocase $failures $line]} {
            error "ngspice [file rootname [file tail $file]]: $line"
        }
    }
}
