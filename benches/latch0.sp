latch0: powered up at 0 dB in acquisition with both stages' outputs starting at vdd
.param gain_code=0 pd_level=0 acq_level=1
.include $ROOT/benches/include/open_channel.spice
xcore vdd 0 iref inp inn pd acq g1_0 g1_1 g1_2 g1_3 g2
+ o1p o1n o1p o1n outp outn outp outn srvp srvn srvp srvn srvp srvn reckon_servo_core
Cload_p outp 0 1p
Cload_n outn 0 1p

* both stages' outputs held at vdd through 100 ohm, released from 20 to 70 ns
Vhold hold 0 pwl(0 1 20n 1 70n 0)
Bhold_p outp 0 I = -V(hold) * (V(vdd) - V(outp)) / 100
Bhold_n outn 0 I = -V(hold) * (V(vdd) - V(outn)) / 100
Bhold_1p o1p 0 I = -V(hold) * (V(vdd) - V(o1p)) / 100
Bhold_1n o1n 0 I = -V(hold) * (V(vdd) - V(o1n)) / 100

.control
save outp outn o1p o1n
alter vhold pwl = [ 0 0 1 0 ]
op
let final_p = v(outp)
let final_n = v(outn)
set final_p = "$&final_p"
set final_n = "$&final_n"
alter vhold pwl = [ 0 1 20n 1 70n 0 ]
tran 2n 6u 0 10n
let err = max(abs(v(outp) - $final_p), abs(v(outn) - $final_n))
let late = time * (err gt 0.02)
let t_recover_us = vecmax(late) * 1e6
let start_v = (v(outp)[0] + v(outn)[0] + v(o1p)[0] + v(o1n)[0]) / 4
echo "start_v = $&start_v"
echo "t_recover_us = $&t_recover_us"
.endc
.end
