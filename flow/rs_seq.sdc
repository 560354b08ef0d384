# rs_seq: 16 MHz clock, timed with margin, and a 5 % derate

# The clock is timed at 20 MHz, so every path between registers keeps 12.5 ns beyond the
# 16 MHz it runs at.
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# Enable, gain and reset come from outside the clock's domain, and acq_cycles is held still
# while it counts. Each keeps a bound on its path to the first register or to the clock gate,
# and no hold check.
set async_inputs [get_ports {rst_n en gain[*] acq_cycles[*]}]
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs to the analog macro's switches and to the host
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
