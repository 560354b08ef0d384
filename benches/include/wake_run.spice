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
.endc
.include $ROOT/benches/include/settle.spice
