hp: receive high-pass corner at every code, 3 dB below the gain at 200 kHz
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
  ac dec 40 1k 1meg
  let vd = v(outp) - v(outn)
  meas ac g_ref find vdb(vd) at=200k
  let level = g_ref - 3
  meas ac f_c when vdb(vd)=$&level rise=1
  let fc_khz = f_c / 1e3
  echo "fc_khz = $&fc_khz"
  let code = code + 1
end
.endc
.end
