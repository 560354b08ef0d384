* Transistor wake of one channel: rs_seq wakes the macro at t_en and the differential output
* goes to wake.dat. The final value comes from the block run's operating point in receive.
.param acq_code=56
.csparam t_stop={t_stop}
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/sequencer.spice
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.control
save outp outn
tran 2n $&t_stop 0 10n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout
.endc
