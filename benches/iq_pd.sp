iq_pd: power-down current of the pair and of rs_seq as the kit's cells, clock running, references excluded
.param t_en=1
.csparam vdd_level={vdd}
* signoff serves the kit's cells that the sequencer's netlist uses in place of this file
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/logic.spice
.include $ROOT/benches/include/pair.spice
Vsig_i sig_i 0 30m
Vsig_q sig_q 0 30m

* The kit's cell netlists carry no junction areas, so their inner nodes hold almost no charge.
* Only with these tolerances does the clock gate's charge per cycle hold still as the step changes.
.option reltol=1e-4 chgtol=1e-17

.control
save vdd#branch v.xsrc_i.vcm#branch v.xsrc_q.vcm#branch vdd_logic#branch vclk#branch
+ vrst#branch ven#branch vset_hi#branch vset_lo#branch pd
tran 1n 250n 0 5n

* two whole clock periods
meas tran i_supply avg i(vdd) from=125n to=250n
meas tran i_source_i avg i(v.xsrc_i.vcm) from=125n to=250n
meas tran i_source_q avg i(v.xsrc_q.vcm) from=125n to=250n
meas tran i_logic_supply avg i(vdd_logic) from=125n to=250n
meas tran i_clock avg i(vclk) from=125n to=250n
meas tran i_reset avg i(vrst) from=125n to=250n
meas tran i_enable avg i(ven) from=125n to=250n
meas tran i_high avg i(vset_hi) from=125n to=250n
meas tran i_low avg i(vset_lo) from=125n to=250n
meas tran pd_low min v(pd) from=125n to=250n

* both references' 10 uA still flow from vdd through each rs_bias's diode
let i_vdd_ua = (-i_supply - 20u) * 1e6
let i_in_ua = (abs(i_source_i) + abs(i_source_q)) * 1e6
let i_pins = abs(i_clock) + abs(i_reset) + abs(i_enable) + abs(i_high) + abs(i_low)
let i_logic_ua = (-i_logic_supply + i_pins) * 1e6
let i_pd_ua = i_vdd_ua + i_in_ua + i_logic_ua
let pd_low_v = pd_low
echo "pd_low_v = $&pd_low_v"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_in_ua = $&i_in_ua"
echo "i_logic_ua = $&i_logic_ua"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
