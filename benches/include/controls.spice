* Controls of the macro. A run starts in power-down at gain_code with static controls, so its
* operating point is the power-down one; 10 ns later rs_seq's bridges take over, still in
* power-down, and the enable edge at t_en wakes the macro.
Vmode vmode 0 pwl(0 1 10n 1 11n 0)
Bpd pd 0 V = V(vmode) * {vdd} + (1 - V(vmode)) * V(seq_pd)
Bacq acq 0 V = V(vmode) * {vdd} + (1 - V(vmode)) * V(seq_acq)
Bg1_0 g1_0 0 V = V(vmode) * V(code_g1_0) + (1 - V(vmode)) * V(seq_g1_0)
Bg1_1 g1_1 0 V = V(vmode) * V(code_g1_1) + (1 - V(vmode)) * V(seq_g1_1)
Bg1_2 g1_2 0 V = V(vmode) * V(code_g1_2) + (1 - V(vmode)) * V(seq_g1_2)
Bg1_3 g1_3 0 V = V(vmode) * V(code_g1_3) + (1 - V(vmode)) * V(seq_g1_3)
Bg2 g2 0 V = V(vmode) * V(code_g2) + (1 - V(vmode)) * V(seq_g2)
