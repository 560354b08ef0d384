* a small extracted cell for the finger merge's tests
.subckt demo vdd vss a b c g h
* two fingers of one device, the second drawn the other way round
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.15 ps=1.3 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.15 ps=1.3 w=1 l=0.15
* a pair in series, sharing only the middle net
X2 a h c vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15
X3 c h vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15
* parallel, but of unequal widths
X4 vdd h c vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.5
X5 c h vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=1 l=0.5
* parallel, but of another length
X6 vdd g c vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=1 l=0.5
X7 vdd g c vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=1 l=1
* three fingers, the first drawn source first, with Magic's suffixed perimeter
X8 c vss b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1k as=0.4 ps=3 w=2 l=0.5
R0 a b 1k
X9 b vss c vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.4 ps=3 w=2 l=0.5
X10 c vss b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.8 ps=6 w=2 l=0.5
X11 a b vss sky130_fd_pr__res_high_po_0p35 l=2
Cw0 a vss 1.5e-15
.ends demo
