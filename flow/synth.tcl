# rs_seq on the kit's standard cells, for the transistor-level power-down bench
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq/rs_seq_cells.v

# the kit's cells as black boxes, so the instantiated clock gate is kept as it is
read_liberty -lib $lib
read_verilog -sv rtl/rs_seq.sv
synth -top rs_seq -flatten

# Probe and lpflow cells are no logic for a plain block, the same cells the stock flow leaves out.
set dont_use {}
foreach pattern {*probe* *lpflow*} { lappend dont_use -dont_use $pattern }
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge

# constants from tie cells, and a buffer wherever a port is only another name for a net
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert
tee -o build/seq/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out
