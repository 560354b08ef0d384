* Wake-up after a short power-down, one channel at gain_code: rs_seq wakes the macro from its
* power-down operating point at t_en, the channel runs in receive, en falls at t_off and rises
* again t_sleep later. rewake.dat gets the differential output, its final value vout_final (a
* constant, from wake_final.spice) and ready.
.param acq_code=56
.csparam t_en={t_en}
.csparam t_off={t_off}
.csparam t_back={t_off + t_sleep}
.csparam t_stop={t_stop}
.csparam vdd_level={vdd}
.csparam vout_final={vout_final}
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/sequencer.spice
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd} {t_off} {vdd} {t_off + 1n} 0 {t_off + t_sleep} 0
+ {t_off + t_sleep + 1n} {vdd})
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.control
save outp outn seq_ready seq_pd xdut.srvp xdut.srvn xdut.xcore.xsv.sump xdut.xcore.xsv.sumn xdut.xcore.xsv.tail xdut.xcore.xsv.x1 xdut.xcore.xsv.x2
tran 2n $&t_stop 0 10n

* What the power-down left as it ended: the integrator's differential charge as a share of
* what it held when en fell, and the higher of OTA3's output gates
let half = vdd_level / 2
meas tran t_pd_end when v(seq_pd)=$&half fall=1 td=$&t_back
let vc3 = v(xdut.srvp) - v(xdut.xcore.xsv.sump) - v(xdut.srvn) + v(xdut.xcore.xsv.sumn)
meas tran vc3_off find vc3 at=$&t_off
meas tran vc3_end find vc3 at=$&t_pd_end
meas tran x1_end find v(xdut.xcore.xsv.x1) at=$&t_pd_end
meas tran x2_end find v(xdut.xcore.xsv.x2) at=$&t_pd_end
let c3_kept_pct = 100 * vc3_end / vc3_off
let x3_end_mv = 1e3 * (x1_end + x2_end + abs(x1_end - x2_end)) / 2
echo "c3_kept_pct = $&c3_kept_pct"
echo "x3_end_mv = $&x3_end_mv"

* OTA3 through the second start: its tail's Vsd and its summing node's highest level
let after = time gt (t_back + 0.5u)
let vsd3 = vdd_level - v(xdut.xcore.xsv.tail)
let tail3_vsd_min_mv = vecmin(vsd3 * after + 10 * (1 - after)) * 1e3
echo "tail3_vsd_min_mv = $&tail3_vsd_min_mv"
let back = time gt t_back
let sum3_max_mv = vecmax(v(xdut.xcore.xsv.sump) * back) * 1e3
echo "sum3_max_mv = $&sum3_max_mv"

let vout = v(outp) - v(outn)
let final = vout * 0 + vout_final
let ready = v(seq_ready)
set wr_singlescale
set wr_vecnames
wrdata rewake.dat vout final ready
.endc
