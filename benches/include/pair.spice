* The pair as the benches see it: the board's supply through the package (node 0 is the
* board's ground), a 10 uA reference sunk from each of iref_i and iref_q, each channel's input
* source on its own signal node (sig_i, sig_q), and 1 pF from each output to the chip's vss.
.include $ROOT/spice/reckon_servo.spice
.include $ROOT/spice/reckon_servo_iq.spice
.include $ROOT/benches/include/source.spice
.include $ROOT/benches/include/package.spice
.param package_scale=1
Vdd vdd_board 0 {vdd}
xpackage vdd_board vdd vss rs_package scale={package_scale}
Iref_i iref_i 0 10u
Iref_q iref_q 0 10u
xsrc_i inip inin sig_i rs_source
xsrc_q inqp inqn sig_q rs_source
xdut vdd vss iref_i iref_q inip inin inqp inqn outip outin outqp outqn
+ pd acq g1_0 g1_1 g1_2 g1_3 g2 reckon_servo_iq
Cload_ip outip vss 1p
Cload_in outin vss 1p
Cload_qp outqp vss 1p
Cload_qn outqn vss 1p
