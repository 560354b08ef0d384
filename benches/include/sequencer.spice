* rs_seq co-simulated in Icarus, with its clock, reset and settings from the bench. The deck
* drives en. Parameters: gain_code (0 to 7), acq_code (acq_cycles).
* The clock has 1 ns edges through 50 ohm; the bridges switch at vdd/2, so the logic never
* sees an unknown level on a clock edge, and drive back with 1 ns edges at {vdd}.
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclk clk_src clk 50
Cclk clk 0 10f
Vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
Vgain2 gain2 0 {vdd * floor(gain_code / 4)}
Vgain1 gain1 0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
Vgain0 gain0 0 {vdd * (gain_code - 2 * floor(gain_code / 2))}
Vacq7 acqc7 0 {vdd * (floor(acq_code / 128) - 2 * floor(acq_code / 256))}
Vacq6 acqc6 0 {vdd * (floor(acq_code / 64) - 2 * floor(acq_code / 128))}
Vacq5 acqc5 0 {vdd * (floor(acq_code / 32) - 2 * floor(acq_code / 64))}
Vacq4 acqc4 0 {vdd * (floor(acq_code / 16) - 2 * floor(acq_code / 32))}
Vacq3 acqc3 0 {vdd * (floor(acq_code / 8) - 2 * floor(acq_code / 16))}
Vacq2 acqc2 0 {vdd * (floor(acq_code / 4) - 2 * floor(acq_code / 8))}
Vacq1 acqc1 0 {vdd * (floor(acq_code / 2) - 2 * floor(acq_code / 4))}
Vacq0 acqc0 0 {vdd * (acq_code - 2 * floor(acq_code / 2))}

aseq_in [clk rst_n en gain2 gain1 gain0 acqc7 acqc6 acqc5 acqc4 acqc3 acqc2 acqc1 acqc0]
+ [d_clk d_rst_n d_en d_gain2 d_gain1 d_gain0 d_acq7 d_acq6 d_acq5 d_acq4 d_acq3 d_acq2 d_acq1 d_acq0]
+ seq_in
.model seq_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

* ports in rs_seq's order, vector bits most significant first
aseq [d_clk d_rst_n d_en d_gain2 d_gain1 d_gain0 d_acq7 d_acq6 d_acq5 d_acq4 d_acq3 d_acq2 d_acq1 d_acq0]
+ [d_pd d_acq d_g1_3 d_g1_2 d_g1_1 d_g1_0 d_g2 d_ready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rs_seq.vvp"]

aseq_out [d_pd d_acq d_g1_3 d_g1_2 d_g1_1 d_g1_0 d_g2 d_ready]
+ [seq_pd seq_acq seq_g1_3 seq_g1_2 seq_g1_1 seq_g1_0 seq_g2 seq_ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
