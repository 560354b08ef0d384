supply: active supply current in receive at 30 dB, reference excluded
.param gain_code=5 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.control
save vdd#branch
tran 10n 2u
meas tran i_supply avg i(vdd) from=1u to=2u
let i_active_ma = (-i_supply - 10u) * 1e3
echo "i_active_ma = $&i_active_ma"
.endc
.end
