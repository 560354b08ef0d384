iq_match: I less Q gain, phase and receive corner at every code, one AC sweep a code, and the tail currents
.param gain_code=0 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/pair.spice
.include $ROOT/benches/include/tails.spice
Vsig_i sig_i 0 DC 30m AC 1
Vsig_q sig_q 0 DC 30m AC 1

.include $ROOT/benches/include/solver.spice

.control
save outip outin outqp outqn
let code = 0
while code < 6
  alter vcode dc = $&code
  ac dec 20 2k 2.5meg
  set c = "$&code"
  let vi = v(outip) - v(outin)
  let vq = v(outqp) - v(outqn)
  let ratio_db = db(vi / vq)
  let ratio_deg = ph(vi / vq) * 180 / pi

  * gain difference at 200 kHz
  meas ac gain_diff find ratio_db at=200k
  echo "gain_diff_c{$c}_db = $&gain_diff"

  * receive corner of each channel, 3 dB below its own gain at 200 kHz
  meas ac gain_i find vdb(vi) at=200k
  meas ac gain_q find vdb(vq) at=200k
  let level_i = gain_i - 3
  let level_q = gain_q - 3
  meas ac fc_i when vdb(vi)=$&level_i rise=1
  meas ac fc_q when vdb(vq)=$&level_q rise=1
  let corner_diff = 200 * (fc_i - fc_q) / (fc_i + fc_q)
  echo "corner_diff_c{$c}_pct = $&corner_diff"

  * phase differences at the lowest and highest codes
  if (code eq 0) or (code eq 5)
    meas ac phase_50k find ratio_deg at=50k
    meas ac phase_200k find ratio_deg at=200k
    meas ac phase_1m find ratio_deg at=1meg
    meas ac phase_2m find ratio_deg at=2meg
    echo "phase_diff_c{$c}_50k_deg = $&phase_50k"
    echo "phase_diff_c{$c}_200k_deg = $&phase_200k"
    echo "phase_diff_c{$c}_1m_deg = $&phase_1m"
    echo "phase_diff_c{$c}_2m_deg = $&phase_2m"
  end
  let code = code + 1
end

* tail currents at the last code's operating point, which the device states still hold
foreach tail tail1_i tail2_i tail3_i tail1_q tail2_q tail3_q
  let current_ua = @m.x{$tail}.xprobe.msky130_fd_pr__pfet_01v8[id] * 1e6
  echo "{$tail}_ua = $&current_ua"
end
.endc
.end
