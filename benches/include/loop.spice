* Phase margins by double injection (Tian), one case at a time. The deck gives, before this
* file, the lists loop_probe, loop_dm (1 differential, 0 common mode), loop_name, loop_acq and loop_code. A
* probe P is four sources: vt_P_p and vt_P_n between the driving nodes a_P_* and the load
* nodes b_P_*, and it_P_p and it_P_n into the driving nodes. The amplifier's loaded DC gain
* a0_db is its output over its input (the gates a0_gate_p, a0_gate_n) at 1 kHz, with the
* controls of case a0_case and the channel driven from its input source vsig, so that the
* amplifier drives its own network as in use; tail_vsd_mv is vdd less node tail_node.
.control
* scalars live in the constants plot, so that every later analysis's plot sees them
setplot const
let case = 1
let cases = $#loop_name
let code = 0
let acq_on = 0
let differential = 0
let phase_n = 0
let level = 0
while case <= cases
  set probe = $loop_probe[$&case]
  let differential = $loop_dm[$&case]
  set name = $loop_name[$&case]
  let code = $loop_code[$&case]
  let acq_on = $loop_acq[$&case]

  alter vcode dc = $&code
  let level = vdd_level * acq_on
  alter vacq dc = $&level

  if case eq a0_case
    alter @vsig[acmag] = 1
    ac lin 1 1k 1k
    let ota_gain = db((v(a_{$probe}_p) - v(a_{$probe}_n)) / (v($a0_gate_p) - v($a0_gate_n)))
    let a0_db = ota_gain
    echo "a0_db = $&a0_db"
    alter @vsig[acmag] = 0
  end

  * the n side is driven in antiphase for the differential loop
  let phase_n = 180 * differential

  alter @vt_{$probe}_p[acmag] = 0.5
  alter @vt_{$probe}_n[acmag] = 0.5
  alter @vt_{$probe}_n[acphase] = $&phase_n
  alter @it_{$probe}_p[acmag] = 0
  alter @it_{$probe}_n[acmag] = 0
  ac dec 20 10 1g
  set voltage_run = $curplot

  alter @vt_{$probe}_p[acmag] = 0
  alter @vt_{$probe}_n[acmag] = 0
  alter @it_{$probe}_p[acmag] = 0.5
  alter @it_{$probe}_n[acmag] = 0.5
  alter @it_{$probe}_n[acphase] = $&phase_n
  ac dec 20 10 1g

  let sign_n = 1 - 2 * differential
  let v_a = {$voltage_run}.v(a_{$probe}_p) + sign_n * {$voltage_run}.v(a_{$probe}_n)
  let v_b = {$voltage_run}.v(b_{$probe}_p) + sign_n * {$voltage_run}.v(b_{$probe}_n)
  let t_v = -v_a / v_b
  let i_b = -(i(vt_{$probe}_p) + sign_n * i(vt_{$probe}_n))
  let t_i = (1 - i_b) / i_b
  let loop_gain = (t_v * t_i - 1) / (t_v + t_i + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac f_unity when loop_db=0 fall=last
  meas ac phase_unity find loop_phase at=f_unity

  * A loop that starts near +180 degrees is positive feedback at low frequency: its margin
  * is taken from the other side, so that it reads negative.
  let phase_low = loop_phase[0]
  let margin = 180 + phase_unity - 360 * (phase_low gt 135)
  echo "$name = $&margin"

  alter @it_{$probe}_p[acmag] = 0
  alter @it_{$probe}_n[acmag] = 0
  let case = case + 1
end

op
let tail_vsd_mv = (v(vdd) - v($tail_node)) * 1e3
echo "tail_vsd_mv = $&tail_vsd_mv"
.endc
