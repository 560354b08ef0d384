* Static controls at the code of node code, powered up (pd_level 0) and in receive
* (acq_level 0) unless the deck sets otherwise. Every level is the corner's vdd, as rs_seq's
* bridges give.
Vpd pd 0 {vdd * pd_level}
Vacq acq 0 {vdd * acq_level}
Vg1_0 g1_0 code_g1_0 0
Vg1_1 g1_1 code_g1_1 0
Vg1_2 g1_2 code_g1_2 0
Vg1_3 g1_3 code_g1_3 0
Vg2 g2 code_g2 0
