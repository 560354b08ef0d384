* Wake-up of the I/Q pair at gain_code, +30 mV of input offset on I and -30 mV on Q: one
* rs_seq drives the pair's controls as it drives one channel's in wake_transient.spice, its
* bridges and logic supply at the board. wake.dat gets both differential outputs, their final
* values (constants, from wake_pair_final.spice) and ready.
.param acq_code=56
.csparam t_en={t_en}
.csparam t_stop={t_stop}
.csparam vdd_level={vdd}
.csparam vout_i_final={vout_i_final}
.csparam vout_q_final={vout_q_final}
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/sequencer.spice
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/pair.spice
Vsig_i sig_i 0 30m
Vsig_q sig_q 0 -30m

* KLU in place of Sparse, and a transient tolerance of trtol 6 in place of the 1 to which
* ngspice cuts it beside XSPICE devices: the run took 8.5 min at tt without them
* (doc/failures.md). KLU leaves t_wake as it was. SPICE's own 7 stopped at tt with a step
* too small once each OTA's output gates had their power-down pull-downs.
.options klu xtrtol=6

.control
save outip outin outqp outqn seq_ready vdd vss xdut.xi.xcore.xsv.tail xdut.xq.xcore.xsv.tail
tran 2n $&t_stop 0 10n

* each OTA3's tail through the start, once the bias has come up, from the vdd pad
let started = time gt (t_en + 0.5u)
let vsd3_i = v(vdd) - v(xdut.xi.xcore.xsv.tail)
let vsd3_q = v(vdd) - v(xdut.xq.xcore.xsv.tail)
let tail3_i_vsd_min_mv = vecmin(vsd3_i * started + 10 * (1 - started)) * 1e3
let tail3_q_vsd_min_mv = vecmin(vsd3_q * started + 10 * (1 - started)) * 1e3
echo "tail3_i_vsd_min_mv = $&tail3_i_vsd_min_mv"
echo "tail3_q_vsd_min_mv = $&tail3_q_vsd_min_mv"

* the largest drop of the supply across the pads after the enable edge
let vpads = v(vdd) - v(vss)
let after = time gt t_en
let pad_droop_mv = (vdd_level - vecmin(vpads * after + 10 * (1 - after))) * 1e3
echo "pad_droop_mv = $&pad_droop_mv"

let vout_i = v(outip) - v(outin)
let vout_q = v(outqp) - v(outqn)
let final_i = vout_i * 0 + vout_i_final
let final_q = vout_q * 0 + vout_q_final
let ready = v(seq_ready)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout_i vout_q final_i final_q ready
.endc
