gain: receive gain at 200 kHz at every code, less 6 dB x code
.param gain_code=0 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 DC 30m AC 1

.include $ROOT/benches/include/solver.spice

.control
save outp outn
let code = 0
while code < 6
  alter vcode dc = $&code
  ac lin 1 200k 200k
  let err_db = db(v(outp) - v(outn)) - 6 * code
  echo "err_db = $&err_db"
  let code = code + 1
end
.endc
.end
