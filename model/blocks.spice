* Block figures for the model, the channel under static controls. Every figure is echoed as
* "name = value" for the bench's driver, and the start-up run goes to start.dat.
.param gain_code=5
.csparam vdd_level={vdd}
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/channel.spice
Vpd pd 0 pwl(0 0 1 0)
Vacq acq 0 pwl(0 0 1 0)
Vg1_0 g1_0 code_g1_0 0
Vg1_1 g1_1 code_g1_1 0
Vg1_2 g1_2 code_g1_2 0
Vg1_3 g1_3 code_g1_3 0
Vg2 g2 code_g2 0
Vsig sig 0 DC 30m AC 1 pwl(0 30m 1 30m)

.control
save outp outn xdut.o1p xdut.o1n xdut.srvp xdut.srvn xdut.xcore.xsv.sump xdut.xcore.xsv.sumn sig

* The 30 dB operating point in receive: the final value of a wake, the integrator's DC
* gain, and the injection gain, since stage 1 holds a1 vin + kinj vsrv near zero there.
alter vcode dc = 5
op
let vin_dc = v(sig)
let v1_dc = v(xdut.o1p) - v(xdut.o1n)
let vsrv_dc = v(xdut.srvp) - v(xdut.srvn)
let vout_dc = v(outp) - v(outn)
echo "vin_dc = $&vin_dc"
echo "v1_dc = $&v1_dc"
echo "vsrv_dc = $&vsrv_dc"
echo "vout_dc = $&vout_dc"

* Gain at 300 kHz and phase lag at 1 MHz, near where the acquisition loop acts, of each
* stage in receive, and the integrator's time constant and excess lag per mode at each
* stage-2 code. Stage 1 is taken at 0 and 6 dB with stage 2 at 0 dB, and at 12 and 18 dB
* with stage 2 at 12 dB, as the 24 and 30 dB codes use them. Stage 1's response is taken from its
* summing node's two inputs, sig and Rf1/Rinj/a1 of vsrv, so that the servo's own share
* drops out (the design ratio 0.5 is close enough for that).
setplot const
set acqs = ( 0 0 0 0 1 1 )
set codes = ( 0 1 4 5 0 5 )
set modes = ( rx rx rx rx acq acq )
let case = 1
while case <= 6
  let code = $codes[$&case]
  let acq_on = $acqs[$&case]
  set tag = $modes[$&case]$codes[$&case]
  alter vcode dc = $&code
  let level = vdd_level * acq_on
  alter vacq pwl = [ 0 $&level 1 $&level ]

  ac lin 8 300k 1meg
  let vd1 = v(xdut.o1p) - v(xdut.o1n)
  let vdsrv = v(xdut.srvp) - v(xdut.srvn)
  let vdout = v(outp) - v(outn)
  let hint = vdsrv / vdout
  let tau = 1 / (2 * pi * 300k * mag(hint[0]))
  let lag_int = pi / 2 - ph(hint[7])
  let fp_int = 1meg / tan(lag_int)
  echo "tau_$tag = $&tau"
  echo "fp_int_$tag = $&fp_int"

  if acq_on = 0
    let a1_guess = mag(vd1[0] / v(sig)[0])
    let h1 = -vd1 / (v(sig) + 0.5 / a1_guess * vdsrv)
    let h2 = -vdout / vd1
    let a1 = mag(h1[0])
    let a2 = mag(h2[0])
    let fp1 = 1meg / tan(-ph(h1[7]))
    let fp2 = 1meg / tan(-ph(h2[7]))
    echo "a1_$tag = $&a1"
    echo "fp1_$tag = $&fp1"
    echo "a2_$tag = $&a2"
    echo "fp2_$tag = $&fp2"
  end
  let case = case + 1
end

* power-down to active at 30 dB in acquisition, pd falling at 20 ns
alter vacq pwl = [ 0 $&vdd_level 1 $&vdd_level ]
alter vpd pwl = [ 0 $&vdd_level 20n $&vdd_level 21n 0 ]
tran 1n 2.5u
let vout = v(outp) - v(outn)
let v1 = v(xdut.o1p) - v(xdut.o1n)
let vsrv = v(xdut.srvp) - v(xdut.srvn)
let vsum = v(xdut.xcore.xsv.sump) - v(xdut.xcore.xsv.sumn)
set wr_singlescale
set wr_vecnames
wrdata start.dat vout v1 vsrv vsum
let vout_pd = vout[0]
echo "vout_pd = $&vout_pd"

* switch step at 30 dB as acquisition ends at 100 ns
alter vpd pwl = [ 0 0 1 0 ]
alter vacq pwl = [ 0 $&vdd_level 100n $&vdd_level 101n 0 ]
tran 1n 300n
let vsrv = v(xdut.srvp) - v(xdut.srvn)
let step_rx = vsrv[length(vsrv) - 1] - vsrv[0]
echo "step_rx = $&step_rx"

* 0.27 V input steps each way at 30 dB in acquisition drive both stages and the integrator
* to their limits. Slew is each stage's 20 to 80 % rate after the second step.
alter vacq pwl = [ 0 $&vdd_level 1 $&vdd_level ]
alter vsig pwl = [ 0 30m 20n 30m 21n 300m 600n 300m 601n -300m ]
tran 1n 1u
let vout = v(outp) - v(outn)
let v1 = v(xdut.o1p) - v(xdut.o1n)
let vsrv = v(xdut.srvp) - v(xdut.srvn)
let swing1 = (vecmax(v1) - vecmin(v1)) / 2
let swing2 = (vecmax(vout) - vecmin(vout)) / 2
let swing_srv = (vecmax(vsrv) - vecmin(vsrv)) / 2
let mid1 = (vecmax(v1) + vecmin(v1)) / 2
let mid2 = (vecmax(vout) + vecmin(vout)) / 2
let low1 = mid1 - 0.6 * swing1
let high1 = mid1 + 0.6 * swing1
let low2 = mid2 - 0.6 * swing2
let high2 = mid2 + 0.6 * swing2
meas tran t1_start when v1=$&low1 rise=1 td=600n
meas tran t1_end when v1=$&high1 rise=1 td=600n
meas tran t2_start when vout=$&high2 fall=1 td=600n
meas tran t2_end when vout=$&low2 fall=1 td=600n
let slew1 = 1.2 * swing1 / (t1_end - t1_start)
let slew2 = 1.2 * swing2 / (t2_end - t2_start)
echo "swing1 = $&swing1"
echo "swing2 = $&swing2"
echo "swing_srv = $&swing_srv"
echo "slew1 = $&slew1"
echo "slew2 = $&slew2"
.endc
