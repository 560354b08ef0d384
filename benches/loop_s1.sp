loop_s1: stage 1's differential and common-mode loops at its 0 dB code, in the whole channel
.param gain_code=0 pd_level=0 acq_level=0
.include $ROOT/benches/include/open_channel.spice
xcore vdd 0 iref inp inn pd acq g1_0 g1_1 g1_2 g1_3 g2
+ a_s1_p a_s1_n b_s1_p b_s1_n outp outn outp outn srvp srvn srvp srvn srvp srvn reckon_servo_core
Cload_p outp 0 1p
Cload_n outn 0 1p

* probe between the OTA's own outputs and the network it drives
Vt_s1_p b_s1_p a_s1_p DC 0 AC 0
Vt_s1_n b_s1_n a_s1_n DC 0 AC 0
It_s1_p 0 a_s1_p DC 0 AC 0
It_s1_n 0 a_s1_n DC 0 AC 0

.control
save all
set loop_probe = ( s1 s1 )
set loop_dm = ( 1 0 )
set loop_name = ( pm_dm_deg pm_cm_deg )
set loop_acq = ( 0 0 )
let a0_case = 1
set a0_gate_p = xcore.xs1.sp
set a0_gate_n = xcore.xs1.sn
set tail_node = xcore.xs1.tail
set loop_code = ( 0 0 )
.endc
.include $ROOT/benches/include/loop.spice
.end
