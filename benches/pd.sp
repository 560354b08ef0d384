pd: power-down supply current of the analog macro, reference excluded
.param gain_code=5 pd_level=1 acq_level=1
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.control
save vdd#branch
tran 10n 2u
meas tran i_supply avg i(vdd) from=1u to=2u
let i_pd_ua = (-i_supply - 10u) * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
