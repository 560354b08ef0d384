iq_symmetry: I less Q gain at 200 kHz at every code, one run without mismatch
.param gain_code=0 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/pair.spice
Vsig_i sig_i 0 DC 30m AC 1
Vsig_q sig_q 0 DC 30m AC 1

.include $ROOT/benches/include/solver.spice

.control
save outip outin outqp outqn
let code = 0
while code < 6
  alter vcode dc = $&code
  ac lin 1 200k 200k
  let gain_diff_db = db(v(outip) - v(outin)) - db(v(outqp) - v(outqn))
  echo "gain_diff_db = $&gain_diff_db"
  let code = code + 1
end
.endc
.end
