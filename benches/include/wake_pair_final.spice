* Final values of a wake of the I/Q pair: the pair at gain_code under static controls,
* powered up and in receive, at its operating point (vout_i_final, vout_q_final), with
* +30 mV of input offset on I and -30 mV on Q.
.param pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/pair.spice
Vsig_i sig_i 0 30m
Vsig_q sig_q 0 -30m

* KLU in place of Sparse: the pair's operating point needs gmin stepping, which took 84 s
* at ss_cold with Sparse and 49 s with KLU
.options klu

.control
op
let vout_i_final = v(outip) - v(outin)
let vout_q_final = v(outqp) - v(outqn)
echo "vout_i_final = $&vout_i_final"
echo "vout_q_final = $&vout_q_final"
.endc
