loop_s2: stage 2's differential and common-mode loops at its 0 dB code, in the whole channel
.param gain_code=0 pd_level=0 acq_level=0
.include $ROOT/benches/include/open_channel.spice
xcore vdd 0 iref inp inn pd acq g1_0 g1_1 g1_2 g1_3 g2
+ o1p o1n o1p o1n a_s2_p a_s2_n b_s2_p b_s2_n srvp srvn srvp srvn srvp srvn reckon_servo_core
Cload_p b_s2_p 0 1p
Cload_n b_s2_n 0 1p

* probe between the OTA's own outputs and the network it drives
Vt_s2_p b_s2_p a_s2_p DC 0 AC 0
Vt_s2_n b_s2_n a_s2_n DC 0 AC 0
It_s2_p 0 a_s2_p DC 0 AC 0
It_s2_n 0 a_s2_n DC 0 AC 0

.control
save all
set loop_probe = ( s2 s2 )
set loop_dm = ( 1 0 )
set loop_name = ( pm_dm_deg pm_cm_deg )
set loop_acq = ( 0 0 )
let a0_case = 1
set a0_gate_p = xcore.xs2.sp
set a0_gate_n = xcore.xs2.sn
set tail_node = xcore.xs2.tail
set loop_code = ( 0 0 )
.endc
.include $ROOT/benches/include/loop.spice
.end
