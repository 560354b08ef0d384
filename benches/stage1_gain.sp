stage1_gain: rs_stage1 alone, gain at 200 kHz at each of its codes less 6 dB x code
.param code=0
.include $ROOT/benches/include/source.spice
.include $ROOT/build/netlist/rs_stage2.spice
Vdd vdd 0 {vdd}
Ib ib 0 10u
Ib2 ib2 0 10u
Vpd pd 0 0
Vsig sig 0 DC 0 AC 1
xsrc inp inn sig rs_source

* stage 1 one-hot code lines, from node code
Vcode code 0 {code}
Bg0 g1_0 0 V = V(code) < 0.5 ? {vdd} : 0
Bg1 g1_1 0 V = V(code) > 0.5 && V(code) < 1.5 ? {vdd} : 0
Bg2 g1_2 0 V = V(code) > 1.5 && V(code) < 2.5 ? {vdd} : 0
Bg3 g1_3 0 V = V(code) > 2.5 ? {vdd} : 0

* servo outputs held at the integrator's receive-mode common mode
Vsrv_p srvp 0 0.6
Vsrv_n srvn 0 0.6

xdut vdd 0 inp inn outp outn outp outn srvp srvn vcm g1_0 g1_1 g1_2 g1_3 pd ib rs_stage1

* stage 2 at its 12 dB code is the load, over the wire estimate of the top level
Cwire_p outp 0 25f
Cwire_n outn 0 25f
xload vdd 0 outp outn o2p o2n o2p o2n vcm vdd pd ib2 rs_stage2
Cload_p o2p 0 1p
Cload_n o2n 0 1p

.control
save outp outn
let index = 0
while index < 4
  alter vcode dc = $&index
  ac lin 1 200k 200k
  let err_db = db(v(outp) - v(outn)) - 6 * index
  echo "err_db = $&err_db"
  let index = index + 1
end
.endc
.end
