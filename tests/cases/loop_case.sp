loop case: a differential amplifier with known two-pole DM and one-pole CM loops
.param vdd=1.8
.csparam vdd_level={vdd}

* the controls and input source that the loop include alters
Vpd pd 0 0
Vacq acq 0 0
Vcode code 0 0
Vsig sig 0 DC 0 AC 0
Vdd vdd 0 {vdd}
Vtail tail 0 1.5

* differential gain 1000 with poles at 1 kHz and 1 MHz, common-mode gain 10 with a pole at 100 kHz
Gd1 0 d1 value={1m * (V(gp) - V(gn))}
Rd1 d1 0 100k
Cd1 d1 0 {1 / (2 * 3.14159265 * 1e3 * 100e3)}
Gd2 0 d2 value={1m * V(d1)}
Rd2 d2 0 10k
Cd2 d2 0 {1 / (2 * 3.14159265 * 1e6 * 10e3)}
Gc1 0 c1 value={1m * (V(gp) + V(gn)) / 2}
Rc1 c1 0 10k
Cc1 c1 0 {1 / (2 * 3.14159265 * 1e5 * 10e3)}
Ep ep 0 value={-V(d2) / 2 - V(c1)}
En en 0 value={V(d2) / 2 - V(c1)}
Rop ep a_x_p 1k
Ron en a_x_n 1k

* probe
Vt_x_p b_x_p a_x_p DC 0 AC 0
Vt_x_n b_x_n a_x_n DC 0 AC 0
It_x_p 0 a_x_p DC 0 AC 0
It_x_n 0 a_x_n DC 0 AC 0

* feedback: half of each output back to the gates, the input source at the other end
Esp sp 0 sig 0 0.5
Esn sn 0 sig 0 -0.5
Rfp b_x_p gp 10k
Rgp gp sp 10k
Rfn b_x_n gn 10k
Rgn gn sn 10k

.control
set loop_probe = ( x x )
set loop_dm = ( 1 0 )
set loop_name = ( pm_dm_deg pm_cm_deg )
set loop_acq = ( 0 0 )
let a0_case = 1
set a0_gate_p = gp
set a0_gate_n = gn
set tail_node = tail
set loop_code = ( 0 0 )
.endc
.include ROOT/benches/include/loop.spice
.end
