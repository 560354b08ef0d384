loop_servo: servo loop broken at srvp/srvn, and the integrator amplifier's own loops
.param gain_code=0 pd_level=0 acq_level=0
.include $ROOT/benches/include/open_channel.spice
xcore vdd 0 iref inp inn pd acq g1_0 g1_1 g1_2 g1_3 g2
+ o1p o1n o1p o1n outp outn outp outn a_int_p a_int_n b_int_p b_int_n b_srv_p b_srv_n reckon_servo_core
Cload_p outp 0 1p
Cload_n outn 0 1p

* servo loop: the integrator's network node (a_srv, joined to b_int) against stage 1's Rinj
Vt_srv_p b_srv_p a_srv_p DC 0 AC 0
Vt_srv_n b_srv_n a_srv_n DC 0 AC 0
It_srv_p 0 a_srv_p DC 0 AC 0
It_srv_n 0 a_srv_n DC 0 AC 0
Vjoin_p b_int_p a_srv_p 0
Vjoin_n b_int_n a_srv_n 0

* integrator loop: OTA3 output against its network node
Vt_int_p b_int_p a_int_p DC 0 AC 0
Vt_int_n b_int_n a_int_n DC 0 AC 0
It_int_p 0 a_int_p DC 0 AC 0
It_int_n 0 a_int_n DC 0 AC 0

.control
save all
set loop_probe = ( srv srv srv srv int int int int )
set loop_dm = ( 1 1 1 1 1 0 1 0 )
set loop_name = ( pm_acq_deg pm_acq_deg pm_rx_deg pm_rx_deg pm_int_dm_deg pm_int_cm_deg pm_int_dm_deg pm_int_cm_deg )
set loop_acq = ( 1 1 0 0 1 1 1 1 )
let a0_case = 5
set a0_gate_p = xcore.xsv.sump
set a0_gate_n = xcore.xsv.sumn
set tail_node = xcore.xsv.tail
set loop_code = ( 0 5 0 5 0 0 5 5 )
.endc
.include $ROOT/benches/include/loop.spice
.end
