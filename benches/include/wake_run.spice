* Wake-up run at gain_code: rs_seq wakes the macro at t_en, and t_wake is the last time
* after that edge at which the output differs from its final value by more than 20 mV.
.param acq_code=56
.csparam t_en={t_en}
.csparam t_stop={t_stop}
.csparam vdd_level={vdd}
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/benches/include/reference.spice
Vsig sig 0 30m

.control
save outp outn outp_ref outn_ref seq_ready xdut.xcore.xsv.tail
tran 2n $&t_stop 0 10n

* OTA3's tail through the start, once the bias has come up
let vsd3 = vdd_level - v(xdut.xcore.xsv.tail)
let started = time gt (t_en + 0.5u)
let tail3_vsd_min_mv = vecmin(vsd3 * started + 10 * (1 - started)) * 1e3
echo "tail3_vsd_min_mv = $&tail3_vsd_min_mv"

* output transient for the datasheet's plots
let vout = v(outp) - v(outn)
let vout_ref = v(outp_ref) - v(outn_ref)
let ready = v(seq_ready)
set wr_singlescale
wrdata wake.dat vout vout_ref ready
.endc
.include $ROOT/benches/include/settle.spice
