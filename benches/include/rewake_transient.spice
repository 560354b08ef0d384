* Wake-up after a short power-down, one channel at gain_code: rs_seq wakes the macro from its
* power-down operating point at t_en, the channel runs in receive, en falls at t_off and rises
* again t_sleep later. rewake.dat gets the differential output, its final value vout_final (a
* constant, from wake_final.spice), ready and OTA3's summing node.
.param acq_code=56
.csparam t_en={t_en}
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
save outp outn seq_ready xdut.xcore.xsv.tail xdut.xcore.xsv.sump
tran 2n $&t_stop 0 10n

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
