#!/usr/bin/env tclsh
# Command bench of the real-number model at one corner: block runs of the channel, the
# model's parameters, the model's wake in Icarus with rs_seq, the transistors' wake, and
# their agreement.

source [file join [file dirname [file normalize [info script]]] deck.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set blocks_only [expr {[info exists env(MODEL_BLOCKS_ONLY)] && $env(MODEL_BLOCKS_ONLY)}]
set kit_verilog [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set t_en 1.0e-6

proc write_parameters {file parameters} {
    set channel [open $file w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
}

# runs the model's wake top and returns the final value it prints
proc run_model {wave parameter_file} {
    if {[catch {exec vvp -n model_wake.vvp +model_params=$parameter_file +wave=$wave} output]} {
        error "model run failed: $output"
    }
    if {![regexp {final = (\S+)} $output -> final] || ![string is double -strict $final]} {
        error "model run printed no final value: $output"
    }
    return $final
}

proc fig {name} {
    global figures
    return [measure::figure $figures $name]
}

proc waveform {file} {
    set columns [measure::columns $file]
    return [list [measure::column $columns time] [measure::column $columns vout]]
}

if {[catch {
    cd $env(SIGNOFF_DIR)
    deck::spiceinit

    # block runs
    deck::write blocks "model: block runs at $env(SIGNOFF_CORNER)" {} $root/model/blocks.spice
    set figures [deck::run blocks]

    # parameters, and the state that the start-up reaches
    set parameters [measure::parameters $figures]
    set t_pd 20.5e-9
    set parameters [dict merge $parameters [measure::start_state [measure::columns start.dat] \
        $t_pd [dict get $parameters a1_3] [dict get $parameters a2_1] [dict get $parameters kinj] \
        [fig vin_dc]]]
    write_parameters model_params.txt $parameters

    set iverilog_flags [list -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1]
    if {[catch {exec iverilog {*}$iverilog_flags -s rs_model_wake -o model_wake.vvp \
                    $root/model/rs_model_wake.sv $root/model/rs_model.sv $root/rtl/rs_seq.sv \
                    $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v} message]} {
        error "iverilog failed: $message"
    }

    if {!$blocks_only} {
        # the model's wake, then the transistors'
        set final_model [run_model wake_model.dat model_params.txt]
        lassign [waveform wake_model.dat] times values
        set t_wake_model [measure::settle $times $values $final_model $t_en]

        deck::write wake "model: transistor wake at $env(SIGNOFF_CORNER)" \
            [list t_en 1u gain_code 5 t_stop 8.5u] $root/model/wake_tran.spice
        deck::run wake
        lassign [waveform wake.dat] times values
        set t_wake_tran [measure::settle $times $values [fig vout_dc] $t_en]
        if {$t_wake_tran <= 0} {
            error "the transistor output never left its final value"
        }
    }
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# figures
proc show {name value} {
    puts [format "%s = %.6g" $name $value]
}
if {!$blocks_only} {
    show wake_err_pct [expr {100.0 * ($t_wake_model - $t_wake_tran) / $t_wake_tran}]
    show t_wake_model_us [expr {$t_wake_model * 1e6}]
    show t_wake_tran_us [expr {$t_wake_tran * 1e6}]
}
foreach index {0 1} {
    show tau_acq${index}_us [expr {[dict get $parameters tau_acq_$index] * 1e6}]
    show tau_rx${index}_us [expr {[dict get $parameters tau_rx_$index] * 1e6}]
}
show t_start_us [expr {[dict get $parameters t_start] * 1e6}]
show kinj [dict get $parameters kinj]
show a0_int [dict get $parameters a0_int]
show swing_out_v [dict get $parameters swing2]
show slew_out_v_per_us [expr {[dict get $parameters slew2] * 1e-6}]
show step_rx_uv [expr {[dict get $parameters step_rx] * 1e6}]
