# One corner's slack on the routed rs_seq, in an OpenROAD session with that corner's Liberty alone

read_db $env(TIMING_ODB)
foreach lib $env(TIMING_LIBS) {
  read_liberty $lib
}
read_sdc $env(TIMING_SDC)
read_spef $env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# every register must see the clock through the gate
set unclocked 0
foreach pin [all_registers -clock_pins] {
  if {[llength [get_property $pin clocks]] == 0} {
    puts "unclocked register pin [get_full_name $pin]"
    incr unclocked
  }
}

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max
report_checks -path_delay min

puts "registers = [llength [all_registers]]"
puts "unclocked_registers = $unclocked"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
