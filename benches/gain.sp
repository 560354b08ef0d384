gain: receive gain at 200 kHz at every code, less 6 dB x code
.param gain_code=0 pd_level=0 acq_level=0
.csparam vdd_level={vdd}
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 DC 30m AC 1

.control
save outp outn
let code = 0
while code < 6
  let level = vdd_level * (code eq 0)
  alter vg1_0 dc = $&level
  let level = vdd_level * (code eq 1)
  alter vg1_1 dc = $&level
  let level = vdd_level * ((code eq 2) + (code eq 4))
  alter vg1_2 dc = $&level
  let level = vdd_level * ((code eq 3) + (code ge 5))
  alter vg1_3 dc = $&level
  let level = vdd_level * (code ge 4)
  alter vg2 dc = $&level
  ac lin 1 200k 200k
  let err_db = db(v(outp) - v(outn)) - 6 * code
  echo "err_db = $&err_db"
  let code = code + 1
end
.endc
.end
