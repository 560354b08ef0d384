hd3: third harmonic at 0.8 Vpp differential output, 200 kHz, 30 dB, receive
.param gain_code=5 pd_level=0 acq_level=0 tone=12.65m
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 DC 30m SIN(30m {tone} 200k)

.control
save outp outn
tran 5n 16u 0 10n
let vout = v(outp) - v(outn)
linearize vout
set wr_singlescale
set wr_vecnames
wrdata hd3.dat vout
.endc
.end
