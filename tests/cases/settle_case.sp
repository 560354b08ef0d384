settle case: a differential output with a known last exit from the 20 mV band
.param t_en=1u vdd=1.8
.csparam t_en={t_en}
.csparam vdd_level={vdd}
* 10 mV final value from the reference outputs; a large excursion after the enable edge, then a small late one that
* leaves the band from 3.133 to 3.233 us
Vp outp 0 pwl(0 0.61 1u 0.61 1.1u 1.2 2u 0.65 2.5u 0.61 3u 0.61 3.2u 0.64 3.3u 0.61 6u 0.61)
Vn outn 0 0.6
Vrp outp_ref 0 0.61
Vrn outn_ref 0 0.6
Vr seq_ready 0 pwl(0 0 4.5u 0 4.501u 1.8)
.control
tran 1n 6u 0 1n
.endc
.include ROOT/benches/include/settle.spice
.end
