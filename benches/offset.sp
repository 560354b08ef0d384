offset: receive output offset at 30 dB with the 30 mV input offset, one mismatch sample a run
.param gain_code=5 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.include $ROOT/benches/include/solver.spice

.control
save outp outn
op
let vos_mv = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
