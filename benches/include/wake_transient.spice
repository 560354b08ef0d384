* Wake-up of one channel at gain_code: the run starts in power-down with static controls,
* rs_seq takes them over 10 ns later and wakes the macro at t_en. wake.dat gets the
* differential output, its final value vout_final (a constant, from wake_final.spice) and
* ready.
.param acq_code=56
.csparam t_en={t_en}
.csparam t_stop={t_stop}
.csparam vdd_level={vdd}
.csparam vout_final={vout_final}
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/sequencer.spice
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.control
save outp outn seq_ready xdut.xcore.xsv.tail
tran 2n $&t_stop 0 10n

* OTA3's tail through the start, once the bias has come up
let vsd3 = vdd_level - v(xdut.xcore.xsv.tail)
let started = time gt (t_en + 0.5u)
let tail3_vsd_min_mv = vecmin(vsd3 * started + 10 * (1 - started)) * 1e3
echo "tail3_vsd_min_mv = $&tail3_vsd_min_mv"

let vout = v(outp) - v(outn)
let final = vout * 0 + vout_final
let ready = v(seq_ready)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout final ready
.endc
