* The channel as the benches see it: supply, 10 uA reference sunk from iref, the input source
* on node sig, and 1 pF on each output.
.include $ROOT/spice/reckon_servo.spice
.include $ROOT/benches/include/source.spice
Vdd vdd 0 {vdd}
Iref iref 0 10u
xsrc inp inn sig rs_source
xdut vdd 0 iref inp inn outp outn pd acq g1_0 g1_1 g1_2 g1_3 g2 reckon_servo
Cload_p outp 0 1p
Cload_n outn 0 1p
