* Settling of the differential output after the enable edge t_en, from the transient just
* run. The final value is the reference channel's output at t = 0 (outp_ref, outn_ref);
* t_wake_us is the last time after t_en at which the output differs from it by more than
* 20 mV, and t_ready_us is when seq_ready rises.
.control
let final = v(outp_ref)[0] - v(outn_ref)[0]
let err = abs(v(outp) - v(outn) - final)
let late = time * (err gt 0.02)
let t_last = vecmax(late)
let t_wake = (t_last - t_en) * (t_last gt t_en)
meas tran t_ready when v(seq_ready)=$&vdd_level/2 rise=1
let t_ready_us = (t_ready - t_en) * 1e6
let t_wake_us = t_wake * 1e6
let final_mv = final * 1e3
echo "final_mv = $&final_mv"
echo "t_ready_us = $&t_ready_us"
echo "t_wake_us = $&t_wake_us"
.endc
