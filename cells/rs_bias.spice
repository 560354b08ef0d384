** rs_bias: 10 uA reference mirrored to three NMOS sinks, power-down
.subckt rs_bias vdd vss iref pd ib1 ib2 ib3

* pd buffer
XMP1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ L 0.5: off leakage at ff_hot
XMN1 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 $ half of XMP1's W, L 0.5 for ff_hot leakage
XMP2 pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ same as XMP1
XMN2 pdi pdb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 $ same as XMN1

* reference diode
XMPR iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 $ 10 uA reference diode, XMPC its 1:1 copy
XMPC nd pg vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 $ 10 uA copy
XMNS pg pdb iref vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 $ gate switch, so no drop in the copy
XMPU pg pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ copy off in pd

* sink mirror
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 $ long L: outputs sit 0.9 V to vdd-0.5
XMNO1 ib1 nd vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 $ to rs_stage1
XMNO2 ib2 nd vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 $ to rs_stage2
XMNO3 ib3 nd vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 $ to rs_servo
XMNP nd pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ gates off in pd
.ends
