func: the whole channel woken by rs_seq at 30 dB, 30 mV input offset, a 500 kHz tone from ready on
.param t_en=1u gain_code=5 acq_code=56 t_stop=12.5u tone=5m f_tone=500k
.csparam t_stop={t_stop}
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/sequencer.spice
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/channel.spice
* offset, and the tone gated by the ready bridge
Bsig sig 0 V = 30m + {tone} * V(seq_ready) / {vdd} * sin(2 * pi * {f_tone} * time)

.control
save outp outn sig seq_ready
tran 2n $&t_stop 0 10n
let vout = v(outp) - v(outn)
let vin = v(sig)
let ready = v(seq_ready)
linearize vout vin ready
set wr_singlescale
set wr_vecnames
wrdata func.dat vout vin ready
.endc
.end
