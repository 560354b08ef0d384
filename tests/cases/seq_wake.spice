* rs_seq alone under its bridges: a wake at t_en, read at the bridges' outputs
.include $ROOT/benches/include/sequencer.spice
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})

.control
save seq_pd seq_g1_2 seq_ready
tran 1n 600n
meas tran pd_before find v(seq_pd) at=90n
meas tran t_pd when v(seq_pd)=0.9 fall=1
meas tran t_g1_2 when v(seq_g1_2)=0.9 rise=1
meas tran t_ready when v(seq_ready)=0.9 rise=1
.endc
