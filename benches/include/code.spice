* switch lines of gain_code: stage 1 one-hot at 0, 6, 12 or 18 dB, stage 2 at 12 dB from code 4
.param code_g1_0={gain_code == 0} code_g1_1={gain_code == 1}
.param code_g1_2={gain_code == 2 || gain_code == 4}
.param code_g1_3={gain_code == 3 || gain_code >= 5} code_g2={gain_code >= 4}
