range: input offset that the servo removes in receive at 30 dB
.param gain_code=5 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 0

.include $ROOT/benches/include/solver.spice

* lower codes have larger input resistors, so their range is wider
.include $ROOT/benches/include/range_search.spice
.end
