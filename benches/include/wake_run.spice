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
Vsig sig 0 30m

.control
save outp outn seq_ready
tran 2n $&t_stop 0 10n

* the run starts from the receive-mode operating point, which is the final value
let final = v(outp)[0] - v(outn)[0]
let err = abs(v(outp) - v(outn) - final)
let late = time * (err gt 0.02)
let t_last = vecmax(late)
let t_wake = (t_last - t_en) * (t_last gt t_en)
meas tran t_ready when v(seq_ready)=$&vdd_level/2 rise=1
let t_ready_us = (t_ready - t_en) * 1e6
let t_wake_us = t_wake * 1e6
let final_mv = final * 1e3
echo "final_mv = $&final_mv"
echo "t_ready_us = $&t_ready_us"
echo "t_wake_us = $&t_wake_us"
.endc
