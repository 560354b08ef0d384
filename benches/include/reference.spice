* A second channel, held in receive at gain_code and fed from the same signal node sig. The
* co-simulated sequencer allows one analysis only, so this copy's operating point at t = 0
* gives a wake run its final value (outp_ref, outn_ref).
Iref_ref iref_ref 0 10u
xsrc_ref inp_ref inn_ref sig rs_source
xref vdd 0 iref_ref inp_ref inn_ref outp_ref outn_ref 0 0 code_g1_0 code_g1_1 code_g1_2 code_g1_3
+ code_g2 reckon_servo
Cload_pref outp_ref 0 1p
Cload_nref outn_ref 0 1p
