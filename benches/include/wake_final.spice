* Final value of a wake of one channel: the channel at gain_code under static controls,
* powered up and in receive, at its operating point (vout_final).
.param pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.control
op
let vout_final = v(outp) - v(outn)
echo "vout_final = $&vout_final"
.endc
