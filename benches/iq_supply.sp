iq_supply: active supply current of the pair in receive at 30 dB, references excluded, and what a full-scale tone on I puts on Q's output
.param t_tone=2u
* signoff serves the kit's cells that the drivers below use in place of this file
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/pair.spice

* Controls at receive, 30 dB. Each line is driven by a flip-flop of the kind that drives it
* from rs_seq, held by its own reset or set, on the logic's supply. The lines that both
* channels share then see a real driver's impedance, as in use.
Vdd_logic vdd_logic 0 {vdd}
Vclk clk 0 0
Vhold hold 0 0
xff_pd clk hold hold 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__dfrtp_1
xff_acq clk hold hold 0 0 vdd_logic vdd_logic acq sky130_fd_sc_hd__dfrtp_1
xff_g1_0 clk hold hold 0 0 vdd_logic vdd_logic g1_0 sky130_fd_sc_hd__dfrtp_1
xff_g1_1 clk hold hold 0 0 vdd_logic vdd_logic g1_1 sky130_fd_sc_hd__dfrtp_1
xff_g1_2 clk hold hold 0 0 vdd_logic vdd_logic g1_2 sky130_fd_sc_hd__dfrtp_1
xff_g1_3 clk hold hold 0 0 vdd_logic vdd_logic g1_3 sky130_fd_sc_hd__dfstp_1
xff_g2 clk hold hold 0 0 vdd_logic vdd_logic g2 sky130_fd_sc_hd__dfstp_1

* The tone on I starts at t_tone, after the current is taken. 12.65 mV at the input is
* 0.8 Vpp differential at I's output at 30 dB. Q has its offset alone.
Vsig_i sig_i 0 DC 30m AC 0 SIN(30m 12.65m 200k {t_tone})
Vsig_q sig_q 0 30m

* KLU factors the pair's matrix several times faster than Sparse
.option klu

.control
save vdd#branch outip outin outqp outqn
* the package's own wire values, read before any analysis so that every plot sees them
let wire_l = @l.xpackage.lvdd[inductance]
let wire_r = @r.xpackage.rvdd[resistance]
tran 20n 17u

* supply current before the tone
meas tran i_supply avg i(vdd) from=1u to=2u
let i_active_ma = (-i_supply - 20u) * 1e3
echo "i_active_ma = $&i_active_ma"

* Each output's component at the tone over two whole periods, one period after it starts.
* Q's part reads the transient's own error, near 1e-11 V, which moves by 10 dB between the
* Sparse and KLU solvers: it bounds the crosstalk and does not measure it.
let f_tone = 200e3
let t_start = 7u
let t_stop = 17u
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
let vi_cos = vi * cos(2 * pi * f_tone * time)
let vi_sin = vi * sin(2 * pi * f_tone * time)
let vq_cos = vq * cos(2 * pi * f_tone * time)
let vq_sin = vq * sin(2 * pi * f_tone * time)
meas tran i_cos integ vi_cos from=$&t_start to=$&t_stop
meas tran i_sin integ vi_sin from=$&t_start to=$&t_stop
meas tran q_cos integ vq_cos from=$&t_start to=$&t_stop
meas tran q_sin integ vq_sin from=$&t_start to=$&t_stop
let tone_i = 2 / (t_stop - t_start) * sqrt(i_cos^2 + i_sin^2)
let tone_q = 2 / (t_stop - t_start) * sqrt(q_cos^2 + q_sin^2)
let tone_i_vpp = 2 * tone_i
let crosstalk_q_tran_dbc = 20 * log10(tone_q / tone_i)
echo "tone_i_vpp = $&tone_i_vpp"
echo "crosstalk_q_tran_dbc = $&crosstalk_q_tran_dbc"

* The coupling itself in small signal, I alone driven, with the nominal package and then
* with its wires four times as long in R and L
alter @vsig_i[acmag] = 1
foreach scale 1 4
  let scaled_l = wire_l * $scale
  let scaled_r = wire_r * $scale
  alter l.xpackage.lvdd = $&scaled_l
  alter l.xpackage.lvss = $&scaled_l
  alter r.xpackage.rvdd = $&scaled_r
  alter r.xpackage.rvss = $&scaled_r
  ac lin 1 200k 200k
  let crosstalk = db((v(outqp) - v(outqn)) / (v(outip) - v(outin)))
  if $scale = 1
    echo "crosstalk_q_dbc = $&crosstalk"
  else
    echo "crosstalk_q_x4_dbc = $&crosstalk"
  end
end
.endc
.end
