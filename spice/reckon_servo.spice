* reckon_servo: the I channel's analog top level, the four leaves and the wires between them

* Leaves joined, with every OTA output apart from the network node it drives, so that a
* loop bench can break any loop. reckon_servo below makes the ordinary joins.
.subckt reckon_servo_core vdd vss iref inp inn pd acq g1_0 g1_1 g1_2 g1_3 g2
+ o1ap o1an o1p o1n o2ap o2an o2p o2n o3ap o3an srvp srvn injp injn
xbias vdd vss iref pd ib1 ib2 ib3 rs_bias
xs1 vdd vss inp inn o1ap o1an o1p o1n injp injn vcm g1_0 g1_1 g1_2 g1_3 pd ib1 rs_stage1
xs2 vdd vss o1p o1n o2ap o2an o2p o2n vcm g2 pd ib2 rs_stage2
xsv vdd vss o2p o2n o3ap o3an srvp srvn vcm acq g2 pd ib3 rs_servo

* stage 1 to stage 2, about 150 um of metal 2 each
Cwire_o1p o1p vss 25f
Cwire_o1n o1n vss 25f

* stage 2 to the servo and the output pins
Cwire_o2p o2p vss 40f
Cwire_o2n o2n vss 40f

* servo back to stage 1's Rinj, across the macro
Cwire_injp injp vss 40f
Cwire_injn injn vss 40f

* common-mode reference and bias lines to every leaf
Cwire_vcm vcm vss 40f
Cwire_ib1 ib1 vss 15f
Cwire_ib2 ib2 vss 15f
Cwire_ib3 ib3 vss 20f
.ends reckon_servo_core

.subckt reckon_servo vdd vss iref inp inn outp outn pd acq g1_0 g1_1 g1_2 g1_3 g2
xcore vdd vss iref inp inn pd acq g1_0 g1_1 g1_2 g1_3 g2
+ o1p o1n o1p o1n outp outn outp outn srvp srvn srvp srvn srvp srvn reckon_servo_core
.ends reckon_servo
