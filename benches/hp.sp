hp: receive high-pass corner at every code, 3 dB below the gain at 200 kHz
.param gain_code=0 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 DC 30m AC 1

.include $ROOT/benches/include/solver.spice

.control
save outp outn
* every code's response goes to one file for the datasheet's plots
set wr_singlescale
set appendwrite
let code = 0
while code < 6
  alter vcode dc = $&code
  ac dec 40 1k 20meg
  let vd = v(outp) - v(outn)
  let gain_db = vdb(vd)
  wrdata hp_curves.dat gain_db
  meas ac g_ref find vdb(vd) at=200k
  let level = g_ref - 3
  meas ac f_c when vdb(vd)=$&level rise=1
  let fc_khz = f_c / 1e3
  echo "fc_khz = $&fc_khz"
  let code = code + 1
end
.endc
.end
