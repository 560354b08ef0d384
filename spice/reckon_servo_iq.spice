* reckon_servo_iq: the I and Q channels side by side with one set of controls

* Each channel keeps its own bias, vcm sense and servo, and takes its own 10 uA reference.
* The channels are mirror images about the axis between them, so every control line runs
* from the pins along that axis and tees out to both.
.subckt reckon_servo_iq vdd vss iref_i iref_q inip inin inqp inqn outip outin outqp outqn
+ pd acq g1_0 g1_1 g1_2 g1_3 g2
xi vdd vss iref_i inip inin outip outin pd acq g1_0 g1_1 g1_2 g1_3 g2 reckon_servo
xq vdd vss iref_q inqp inqn outqp outqn pd acq g1_0 g1_1 g1_2 g1_3 g2 reckon_servo

* control lines, about 400 um of metal 2 each to reach both channels
Cwire_pd pd vss 60f
Cwire_acq acq vss 60f
Cwire_g1_0 g1_0 vss 60f
Cwire_g1_1 g1_1 vss 60f
Cwire_g1_2 g1_2 vss 60f
Cwire_g1_3 g1_3 vss 60f
Cwire_g2 g2 vss 60f
.ends reckon_servo_iq
