* The I/Q pair as its benches see it: the board's supply (source Vdd on vdd_board) reaches the
* pads vdd and vss through the package model, and node 0 is the board's ground. Each channel
* has its own 10 uA reference sunk from iref_i or iref_q and its own input source, on node
* sig_i or sig_q, and every output has 1 pF to the chip's vss.
.include $ROOT/spice/reckon_servo.spice
.include $ROOT/spice/reckon_servo_iq.spice
.include $ROOT/benches/include/source.spice
.include $ROOT/benches/include/package.spice
Vdd vdd_board 0 {vdd}
xpackage vdd_board vdd vss rs_package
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
