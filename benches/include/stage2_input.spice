* Stage 2's input as stage 1 sees it at the 12 dB code: both Rin2 branches with their
* switches (the 0 dB one open) into summing nodes held at stage 2's common mode, and the
* wire from stage 1 to stage 2. Sizes as in rs_stage2.
.subckt rs_stage2_input inp inn vdd vss
Vsum_p sump vss 0.6
Vsum_n sumn vss 0.6
XRAP inp rap vss sky130_fd_pr__res_high_po W=0.35 L=79.0
XSAP rap vss sump vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRBP inp rbp vss sky130_fd_pr__res_high_po W=0.35 L=19.14
XSBP rbp vdd sump vss sky130_fd_pr__nfet_01v8 W=15.92 L=0.15 nf=8 ad=2.308 as=2.886 pd=18.26 ps=22.82
XRAN inn ran vss sky130_fd_pr__res_high_po W=0.35 L=79.0
XSAN ran vss sumn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRBN inn rbn vss sky130_fd_pr__res_high_po W=0.35 L=19.14
XSBN rbn vdd sumn vss sky130_fd_pr__nfet_01v8 W=15.92 L=0.15 nf=8 ad=2.308 as=2.886 pd=18.26 ps=22.82
Cwire_p inp vss 25f
Cwire_n inn vss 25f
.ends rs_stage2_input
