* Switch lines of the gain code. Node code carries the code as a voltage (gain_code unless a
* deck alters vcode); code_* are the lines at the corner's vdd: stage 1 one-hot at 0, 6, 12
* or 18 dB, stage 2 at 12 dB from code 4.
Vcode code 0 {gain_code}
Bcode_g1_0 code_g1_0 0 V = V(code) < 0.5 ? {vdd} : 0
Bcode_g1_1 code_g1_1 0 V = V(code) > 0.5 && V(code) < 1.5 ? {vdd} : 0
Bcode_g1_2 code_g1_2 0 V = (V(code) > 1.5 && V(code) < 2.5) || (V(code) > 3.5 && V(code) < 4.5) ? {vdd} : 0
Bcode_g1_3 code_g1_3 0 V = (V(code) > 2.5 && V(code) < 3.5) || V(code) > 4.5 ? {vdd} : 0
Bcode_g2 code_g2 0 V = V(code) > 3.5 ? {vdd} : 0
