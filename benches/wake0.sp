wake0: enable edge to a settled output at 0 dB with a 30 mV input offset, rs_seq co-simulated
.param t_en=1u gain_code=0 t_stop=8.5u
.include $ROOT/benches/include/wake_run.spice
.end
