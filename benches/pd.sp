pd: power-down current of the analog macro from vdd and from the input pins, reference excluded
.param gain_code=5 pd_level=1 acq_level=1
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.control
save vdd#branch v.xsrc.vcm#branch
tran 10n 2u
meas tran i_supply avg i(vdd) from=1u to=2u
meas tran i_source avg i(v.xsrc.vcm) from=1u to=2u
* the reference's 10 uA still flows from vdd through rs_bias's diode
let i_vdd_ua = (-i_supply - 10u) * 1e6
let i_in_ua = abs(i_source) * 1e6
let i_pd_ua = i_vdd_ua + i_in_ua
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_in_ua = $&i_in_ua"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
