* For benches that join the leaves themselves through reckon_servo_core: static controls,
* supply, 10 uA reference sunk from iref, and the input source with its 30 mV offset on node
* sig, which a deck may drive with AC by altering vsig.
.csparam vdd_level={vdd}
.include $ROOT/benches/include/code.spice
.include $ROOT/spice/reckon_servo.spice
.include $ROOT/benches/include/source.spice
.include $ROOT/benches/include/static.spice
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vsig sig 0 DC 30m AC 0
xsrc inp inn sig rs_source
