** A small cell in the leaf format, for the schematic generator's tests
.subckt rs_demo vdd vss a y
* inverter
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ minimum size
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 $ twice the n width a finger
* filter
XR1 y m vss sky130_fd_pr__res_high_po W=0.35 L=10
XC1 m vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Cwire_y y vss 5f $ route to the next block
.ends
