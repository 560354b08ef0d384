* Package of the pair's supply: one bond wire to each of the vdd and vss pads, and the
* chip's decoupling across the pads. Both channels hang on these two pads, so a current that
* one channel draws moves the supply that the other sees.
*
* Bond wire: 2 mm of 25 um gold. L from the straight-wire formula
* 0.2 l (ln(2 l / r) - 0.75) nH with l in mm (2.0 nH), R from gold's 2.44e-8 ohm m over
* that length (0.10 ohm). Decoupling: 200 pF of MIM with 0.5 ohm of series resistance in its
* plates and straps. scale multiplies both wires' R and L, so a bench can show what moves
* with the package.
.subckt rs_package vdd_board vdd_pad vss_pad scale=1
Lvdd vdd_board vdd_wire {2n * scale}
Rvdd vdd_wire vdd_pad {0.1 * scale}
Lvss 0 vss_wire {2n * scale}
Rvss vss_wire vss_pad {0.1 * scale}
Cdecouple vdd_pad decouple 200p
Rdecouple decouple vss_pad 0.5
.ends rs_package
