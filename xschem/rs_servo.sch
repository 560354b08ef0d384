v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rs_servo: DC servo integrator} 0 -2000 0 0 0.8 0.8 {}
T {OTA3 with its CMFB, switched input strings with tap decode, 10 pF integrating MIMs reset in pd} 0 -1900 0 0 0.4 0.4 {}

T {control buffers} 100 -1760 0 0 0.5 0.5 {}
N 150 -1600 2150 -1600 {lab=vdd}
N 150 -1200 2150 -1200 {lab=vss}
C {lab_pin.sym} 150 -1600 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -1200 0 0 {name=l2 sig_type=std_logic lab=vss}

C {iopin.sym} 150 -1400 0 1 {name=p12 lab=pd}
N 150 -1400 230 -1400 {lab=pd}
N 230 -1500 230 -1300 {lab=pd}
C {sky130_fd_pr/pfet3_01v8.sym} 250 -1500 0 0 {name=MI1P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L 0.35 against ff_hot leakage} 280 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 250 -1300 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum size} 280 -1273 0 0 0.2 0.2 {layer=4}
N 270 -1600 270 -1530 {lab=vdd}
N 270 -1470 270 -1330 {lab=pdb}
N 270 -1270 270 -1200 {lab=vss}
N 270 -1400 530 -1400 {lab=pdb}
C {lab_wire.sym} 480 -1400 0 0 {name=l3 sig_type=std_logic lab=pdb}
N 530 -1500 530 -1300 {lab=pdb}
C {sky130_fd_pr/pfet3_01v8.sym} 550 -1500 0 0 {name=MI2P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1P} 580 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 550 -1300 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1N} 580 -1273 0 0 0.2 0.2 {layer=4}
N 570 -1600 570 -1530 {lab=vdd}
N 570 -1470 570 -1330 {lab=pdi}
N 570 -1270 570 -1200 {lab=vss}
N 570 -1400 670 -1400 {lab=pdi}
C {lab_pin.sym} 670 -1400 0 1 {name=l4 sig_type=std_logic lab=pdi}

C {iopin.sym} 900 -1400 0 1 {name=p10 lab=acq}
N 900 -1400 980 -1400 {lab=acq}
N 980 -1500 980 -1300 {lab=acq}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -1500 0 0 {name=MI3P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1P} 1030 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -1300 0 0 {name=MI3N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1N} 1030 -1273 0 0 0.2 0.2 {layer=4}
N 1020 -1600 1020 -1530 {lab=vdd}
N 1020 -1470 1020 -1330 {lab=acqb}
N 1020 -1270 1020 -1200 {lab=vss}
N 1020 -1400 1280 -1400 {lab=acqb}
C {lab_wire.sym} 1230 -1400 0 0 {name=l5 sig_type=std_logic lab=acqb}
N 1280 -1500 1280 -1300 {lab=acqb}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -1500 0 0 {name=MI4P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1P} 1330 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -1300 0 0 {name=MI4N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1N} 1330 -1273 0 0 0.2 0.2 {layer=4}
N 1320 -1600 1320 -1530 {lab=vdd}
N 1320 -1470 1320 -1330 {lab=acqi}
N 1320 -1270 1320 -1200 {lab=vss}
N 1320 -1400 1420 -1400 {lab=acqi}
C {lab_pin.sym} 1420 -1400 0 1 {name=l6 sig_type=std_logic lab=acqi}

C {iopin.sym} 1650 -1400 0 1 {name=p11 lab=g2}
N 1650 -1400 1730 -1400 {lab=g2}
N 1730 -1500 1730 -1300 {lab=g2}
C {sky130_fd_pr/pfet3_01v8.sym} 1750 -1500 0 0 {name=MI5P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1P} 1780 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 1750 -1300 0 0 {name=MI5N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1N} 1780 -1273 0 0 0.2 0.2 {layer=4}
N 1770 -1600 1770 -1530 {lab=vdd}
N 1770 -1470 1770 -1330 {lab=g2b}
N 1770 -1270 1770 -1200 {lab=vss}
N 1770 -1400 2030 -1400 {lab=g2b}
C {lab_wire.sym} 1980 -1400 0 0 {name=l7 sig_type=std_logic lab=g2b}
N 2030 -1500 2030 -1300 {lab=g2b}
C {sky130_fd_pr/pfet3_01v8.sym} 2050 -1500 0 0 {name=MI6P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1P} 2080 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 2050 -1300 0 0 {name=MI6N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1N} 2080 -1273 0 0 0.2 0.2 {layer=4}
N 2070 -1600 2070 -1530 {lab=vdd}
N 2070 -1470 2070 -1330 {lab=g2i}
N 2070 -1270 2070 -1200 {lab=vss}
N 2070 -1400 2170 -1400 {lab=g2i}
C {lab_pin.sym} 2170 -1400 0 1 {name=l8 sig_type=std_logic lab=g2i}

T {tap decode} 2500 -1760 0 0 0.5 0.5 {}
N 2480 -1600 4900 -1600 {lab=vdd}
N 2480 -1200 4900 -1200 {lab=vss}
C {lab_pin.sym} 2480 -1600 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -1200 0 0 {name=l10 sig_type=std_logic lab=vss}

T {t1 = acq and not g2} 2560 -1680 0 0 0.3 0.3 {}
C {lab_pin.sym} 2480 -1385 0 0 {name=l11 sig_type=std_logic lab=acqb}
N 2480 -1385 2520 -1385 {lab=acqb}
N 2520 -1500 2520 -1270 {lab=acqb}
N 2520 -1500 2580 -1500 {lab=acqb}
N 2520 -1270 2580 -1270 {lab=acqb}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 -1500 0 0 {name=MD1PA W=1.68 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pair, 2x MI1P width} 2630 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 -1400 0 0 {name=MD1PB W=1.68 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1PA} 2630 -1373 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 2580 -1400 0 0 {name=l12 sig_type=std_logic lab=g2i}
N 2620 -1600 2620 -1530 {lab=vdd}
N 2620 -1470 2620 -1430 {lab=t1s}
C {lab_wire.sym} 2620 -1450 0 0 {name=l13 sig_type=std_logic lab=t1s}
N 2620 -1370 2620 -1300 {lab=t1}
N 2620 -1320 2840 -1320 {lab=t1}
N 2840 -1320 2840 -1300 {lab=t1}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 -1270 0 0 {name=MD1NA W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum size} 2630 -1243 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 -1270 0 0 {name=MD1NB W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1NA} 2850 -1243 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 2800 -1270 0 0 {name=l14 sig_type=std_logic lab=g2i}
N 2620 -1240 2620 -1200 {lab=vss}
N 2840 -1240 2840 -1200 {lab=vss}
N 2620 -1345 3030 -1345 {lab=t1}
C {lab_wire.sym} 2980 -1345 0 0 {name=l15 sig_type=std_logic lab=t1}
N 3030 -1500 3030 -1270 {lab=t1}
C {sky130_fd_pr/pfet3_01v8.sym} 3050 -1500 0 0 {name=MD4P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1P} 3080 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 3050 -1270 0 0 {name=MD4N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1N} 3080 -1243 0 0 0.2 0.2 {layer=4}
N 3070 -1600 3070 -1530 {lab=vdd}
N 3070 -1470 3070 -1300 {lab=t1b}
N 3070 -1240 3070 -1200 {lab=vss}
N 3070 -1400 3170 -1400 {lab=t1b}
C {lab_pin.sym} 3170 -1400 0 1 {name=l16 sig_type=std_logic lab=t1b}

T {t2 = acq and g2} 3360 -1680 0 0 0.3 0.3 {}
C {lab_pin.sym} 3280 -1385 0 0 {name=l17 sig_type=std_logic lab=acqb}
N 3280 -1385 3320 -1385 {lab=acqb}
N 3320 -1500 3320 -1270 {lab=acqb}
N 3320 -1500 3380 -1500 {lab=acqb}
N 3320 -1270 3380 -1270 {lab=acqb}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -1500 0 0 {name=MD2PA W=1.68 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1PA} 3430 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -1400 0 0 {name=MD2PB W=1.68 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1PB} 3430 -1373 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 3380 -1400 0 0 {name=l18 sig_type=std_logic lab=g2b}
N 3420 -1600 3420 -1530 {lab=vdd}
N 3420 -1470 3420 -1430 {lab=t2s}
C {lab_wire.sym} 3420 -1450 0 0 {name=l19 sig_type=std_logic lab=t2s}
N 3420 -1370 3420 -1300 {lab=t2}
N 3420 -1320 3640 -1320 {lab=t2}
N 3640 -1320 3640 -1300 {lab=t2}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 -1270 0 0 {name=MD2NA W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1NA} 3430 -1243 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 3620 -1270 0 0 {name=MD2NB W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1NB} 3650 -1243 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 3600 -1270 0 0 {name=l20 sig_type=std_logic lab=g2b}
N 3420 -1240 3420 -1200 {lab=vss}
N 3640 -1240 3640 -1200 {lab=vss}
N 3420 -1345 3830 -1345 {lab=t2}
C {lab_wire.sym} 3780 -1345 0 0 {name=l21 sig_type=std_logic lab=t2}
N 3830 -1500 3830 -1270 {lab=t2}
C {sky130_fd_pr/pfet3_01v8.sym} 3850 -1500 0 0 {name=MD5P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1P} 3880 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 3850 -1270 0 0 {name=MD5N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1N} 3880 -1243 0 0 0.2 0.2 {layer=4}
N 3870 -1600 3870 -1530 {lab=vdd}
N 3870 -1470 3870 -1300 {lab=t2b}
N 3870 -1240 3870 -1200 {lab=vss}
N 3870 -1400 3970 -1400 {lab=t2b}
C {lab_pin.sym} 3970 -1400 0 1 {name=l22 sig_type=std_logic lab=t2b}

T {t3 = not acq and not g2} 4160 -1680 0 0 0.3 0.3 {}
C {lab_pin.sym} 4080 -1385 0 0 {name=l23 sig_type=std_logic lab=acqi}
N 4080 -1385 4120 -1385 {lab=acqi}
N 4120 -1500 4120 -1270 {lab=acqi}
N 4120 -1500 4180 -1500 {lab=acqi}
N 4120 -1270 4180 -1270 {lab=acqi}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 -1500 0 0 {name=MD3PA W=1.68 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1PA} 4230 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 -1400 0 0 {name=MD3PB W=1.68 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1PB} 4230 -1373 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 4180 -1400 0 0 {name=l24 sig_type=std_logic lab=g2i}
N 4220 -1600 4220 -1530 {lab=vdd}
N 4220 -1470 4220 -1430 {lab=t3s}
C {lab_wire.sym} 4220 -1450 0 0 {name=l25 sig_type=std_logic lab=t3s}
N 4220 -1370 4220 -1300 {lab=t3}
N 4220 -1320 4440 -1320 {lab=t3}
N 4440 -1320 4440 -1300 {lab=t3}
C {sky130_fd_pr/nfet3_01v8.sym} 4200 -1270 0 0 {name=MD3NA W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1NA} 4230 -1243 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 4420 -1270 0 0 {name=MD3NB W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD1NB} 4450 -1243 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 4400 -1270 0 0 {name=l26 sig_type=std_logic lab=g2i}
N 4220 -1240 4220 -1200 {lab=vss}
N 4440 -1240 4440 -1200 {lab=vss}
N 4220 -1345 4630 -1345 {lab=t3}
C {lab_wire.sym} 4580 -1345 0 0 {name=l27 sig_type=std_logic lab=t3}
N 4630 -1500 4630 -1270 {lab=t3}
C {sky130_fd_pr/pfet3_01v8.sym} 4650 -1500 0 0 {name=MD6P W=0.84 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1P} 4680 -1473 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8.sym} 4650 -1270 0 0 {name=MD6N W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MI1N} 4680 -1243 0 0 0.2 0.2 {layer=4}
N 4670 -1600 4670 -1530 {lab=vdd}
N 4670 -1470 4670 -1300 {lab=t3b}
N 4670 -1240 4670 -1200 {lab=vss}
N 4670 -1400 4770 -1400 {lab=t3b}
C {lab_pin.sym} 4770 -1400 0 1 {name=l28 sig_type=std_logic lab=t3b}

T {input string p} 0 90 0 0 0.5 0.5 {}
N 100 200 1500 200 {lab=vss}
C {lab_pin.sym} 100 200 0 0 {name=l29 sig_type=std_logic lab=vss}
C {iopin.sym} 0 250 0 1 {name=p3 lab=senp}
N 0 250 70 250 {lab=senp}
C {sky130_fd_pr/res_high_po.sym} 100 250 1 0 {name=R0P W=0.35 L=13.84 mult=1 model=res_high_po spiceprefix=X}
N 100 200 100 230 {lab=vss}
T {15.92k less tap Ron} 40 380 0 0 0.2 0.2 {layer=4}
N 130 250 270 250 {lab=n1p}
C {lab_wire.sym} 170 250 0 0 {name=l30 sig_type=std_logic lab=n1p}
C {sky130_fd_pr/res_high_po.sym} 300 250 1 0 {name=RAP W=0.35 L=45.04 mult=1 model=res_high_po spiceprefix=X}
N 300 200 300 230 {lab=vss}
T {63k to n2p with R0P} 240 380 0 0 0.2 0.2 {layer=4}
N 330 250 470 250 {lab=n2p}
C {lab_wire.sym} 370 250 0 0 {name=l31 sig_type=std_logic lab=n2p}
C {sky130_fd_pr/res_high_po.sym} 500 250 1 0 {name=RBP1 W=0.35 L=240.69 mult=1 model=res_high_po spiceprefix=X}
N 500 200 500 230 {lab=vss}
T {half the step to 551k,
for a 14.5 kHz receive corner} 440 380 0 0 0.2 0.2 {layer=4}
N 530 250 670 250 {lab=nbp}
C {lab_wire.sym} 620 250 0 0 {name=l32 sig_type=std_logic lab=nbp}
C {sky130_fd_pr/res_high_po.sym} 700 250 1 0 {name=RBP2 W=0.35 L=240.69 mult=1 model=res_high_po spiceprefix=X}
N 700 200 700 230 {lab=vss}
T {second half} 640 380 0 0 0.2 0.2 {layer=4}
N 730 250 870 250 {lab=n3p}
C {lab_wire.sym} 770 250 0 0 {name=l33 sig_type=std_logic lab=n3p}
C {sky130_fd_pr/res_high_po.sym} 900 250 1 0 {name=RCP1 W=0.35 L=409.4 mult=1 model=res_high_po spiceprefix=X}
N 900 200 900 230 {lab=vss}
T {1 of 4: string with no tap} 840 380 0 0 0.2 0.2 {layer=4}
N 930 250 1070 250 {lab=nc1p}
C {lab_wire.sym} 1020 250 0 0 {name=l34 sig_type=std_logic lab=nc1p}
C {sky130_fd_pr/res_high_po.sym} 1100 250 1 0 {name=RCP2 W=0.35 L=409.4 mult=1 model=res_high_po spiceprefix=X}
N 1100 200 1100 230 {lab=vss}
T {as RCP1} 1060 380 0 0 0.2 0.2 {layer=4}
N 1130 250 1270 250 {lab=nc2p}
C {lab_wire.sym} 1220 250 0 0 {name=l35 sig_type=std_logic lab=nc2p}
C {sky130_fd_pr/res_high_po.sym} 1300 250 1 0 {name=RCP3 W=0.35 L=409.4 mult=1 model=res_high_po spiceprefix=X}
N 1300 200 1300 230 {lab=vss}
T {as RCP1} 1260 380 0 0 0.2 0.2 {layer=4}
N 1330 250 1470 250 {lab=nc3p}
C {lab_wire.sym} 1420 250 0 0 {name=l36 sig_type=std_logic lab=nc3p}
C {sky130_fd_pr/res_high_po.sym} 1500 250 1 0 {name=RCP4 W=0.35 L=409.4 mult=1 model=res_high_po spiceprefix=X}
N 1500 200 1500 230 {lab=vss}
T {as RCP1} 1460 380 0 0 0.2 0.2 {layer=4}
N 1530 250 1600 250 {lab=sump}
N 1600 250 1600 600 {lab=sump}
N 1600 600 1600 800 {lab=sump}
N 200 600 2500 600 {lab=sump}
N 200 250 200 470 {lab=n1p}
C {sky130_fd_pr/nfet3_01v8.sym} 180 500 0 0 {name=T1P W=4 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 500 0 0 {name=l37 sig_type=std_logic lab=t1}
T {one tap closed at a time} 210 527 0 0 0.2 0.2 {layer=4}
N 200 530 200 600 {lab=sump}
N 400 250 400 470 {lab=n2p}
C {sky130_fd_pr/nfet3_01v8.sym} 380 500 0 0 {name=T2P W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 500 0 0 {name=l38 sig_type=std_logic lab=t2}
T {Ron 2% of 63k} 410 527 0 0 0.2 0.2 {layer=4}
N 400 530 400 600 {lab=sump}
N 800 250 800 470 {lab=n3p}
C {sky130_fd_pr/nfet3_01v8.sym} 780 500 0 0 {name=T3P W=4 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 500 0 0 {name=l39 sig_type=std_logic lab=t3}
T {as T1P: the source sits at 0.6 V, so at ss_cold the
body effect leaves little overdrive, and at minimum W
the Vth spread moved the receive corner by 25 %} 810 527 0 0 0.2 0.2 {layer=4}
N 800 530 800 600 {lab=sump}
N 1000 800 1600 800 {lab=sump}
N 1000 600 1000 670 {lab=sump}
C {sky130_fd_pr/nfet3_01v8.sym} 980 700 0 0 {name=U1P W=2.9 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 700 0 0 {name=l40 sig_type=std_logic lab=t1b}
T {dummy: takes 70% of T1P charge} 1010 727 0 0 0.2 0.2 {layer=4}
N 1000 730 1000 800 {lab=sump}
N 1200 600 1200 670 {lab=sump}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 700 0 0 {name=U2P W=0.72 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 700 0 0 {name=l41 sig_type=std_logic lab=t2b}
T {0.72x T2P, like U1P} 1210 727 0 0 0.2 0.2 {layer=4}
N 1200 730 1200 800 {lab=sump}
N 1400 600 1400 670 {lab=sump}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 700 0 0 {name=U3P W=2.9 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 700 0 0 {name=l42 sig_type=std_logic lab=t3b}
T {as U1P} 1410 727 0 0 0.2 0.2 {layer=4}
N 1400 730 1400 800 {lab=sump}

T {input string n} 0 890 0 0 0.5 0.5 {}
N 100 1000 1500 1000 {lab=vss}
C {lab_pin.sym} 100 1000 0 0 {name=l43 sig_type=std_logic lab=vss}
C {iopin.sym} 0 1050 0 1 {name=p4 lab=senn}
N 0 1050 70 1050 {lab=senn}
C {sky130_fd_pr/res_high_po.sym} 100 1050 1 0 {name=R0N W=0.35 L=13.84 mult=1 model=res_high_po spiceprefix=X}
N 100 1000 100 1030 {lab=vss}
T {15.92k less tap Ron} 40 1180 0 0 0.2 0.2 {layer=4}
N 130 1050 270 1050 {lab=n1n}
C {lab_wire.sym} 170 1050 0 0 {name=l44 sig_type=std_logic lab=n1n}
C {sky130_fd_pr/res_high_po.sym} 300 1050 1 0 {name=RAN W=0.35 L=45.04 mult=1 model=res_high_po spiceprefix=X}
N 300 1000 300 1030 {lab=vss}
T {matched to RAP} 240 1180 0 0 0.2 0.2 {layer=4}
N 330 1050 470 1050 {lab=n2n}
C {lab_wire.sym} 370 1050 0 0 {name=l45 sig_type=std_logic lab=n2n}
C {sky130_fd_pr/res_high_po.sym} 500 1050 1 0 {name=RBN1 W=0.35 L=240.69 mult=1 model=res_high_po spiceprefix=X}
N 500 1000 500 1030 {lab=vss}
T {matched to RBP1} 440 1180 0 0 0.2 0.2 {layer=4}
N 530 1050 670 1050 {lab=nbn}
C {lab_wire.sym} 620 1050 0 0 {name=l46 sig_type=std_logic lab=nbn}
C {sky130_fd_pr/res_high_po.sym} 700 1050 1 0 {name=RBN2 W=0.35 L=240.69 mult=1 model=res_high_po spiceprefix=X}
N 700 1000 700 1030 {lab=vss}
T {matched to RBP2} 640 1180 0 0 0.2 0.2 {layer=4}
N 730 1050 870 1050 {lab=n3n}
C {lab_wire.sym} 770 1050 0 0 {name=l47 sig_type=std_logic lab=n3n}
C {sky130_fd_pr/res_high_po.sym} 900 1050 1 0 {name=RCN1 W=0.35 L=409.4 mult=1 model=res_high_po spiceprefix=X}
N 900 1000 900 1030 {lab=vss}
T {matched to RCP1} 840 1180 0 0 0.2 0.2 {layer=4}
N 930 1050 1070 1050 {lab=nc1n}
C {lab_wire.sym} 1020 1050 0 0 {name=l48 sig_type=std_logic lab=nc1n}
C {sky130_fd_pr/res_high_po.sym} 1100 1050 1 0 {name=RCN2 W=0.35 L=409.4 mult=1 model=res_high_po spiceprefix=X}
N 1100 1000 1100 1030 {lab=vss}
T {as RCN1} 1060 1180 0 0 0.2 0.2 {layer=4}
N 1130 1050 1270 1050 {lab=nc2n}
C {lab_wire.sym} 1220 1050 0 0 {name=l49 sig_type=std_logic lab=nc2n}
C {sky130_fd_pr/res_high_po.sym} 1300 1050 1 0 {name=RCN3 W=0.35 L=409.4 mult=1 model=res_high_po spiceprefix=X}
N 1300 1000 1300 1030 {lab=vss}
T {as RCN1} 1260 1180 0 0 0.2 0.2 {layer=4}
N 1330 1050 1470 1050 {lab=nc3n}
C {lab_wire.sym} 1420 1050 0 0 {name=l50 sig_type=std_logic lab=nc3n}
C {sky130_fd_pr/res_high_po.sym} 1500 1050 1 0 {name=RCN4 W=0.35 L=409.4 mult=1 model=res_high_po spiceprefix=X}
N 1500 1000 1500 1030 {lab=vss}
T {as RCN1} 1460 1180 0 0 0.2 0.2 {layer=4}
N 1530 1050 1600 1050 {lab=sumn}
N 1600 1050 1600 1400 {lab=sumn}
N 1600 1400 1600 1600 {lab=sumn}
N 200 1400 2500 1400 {lab=sumn}
N 200 1050 200 1270 {lab=n1n}
C {sky130_fd_pr/nfet3_01v8.sym} 180 1300 0 0 {name=T1N W=4 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 1300 0 0 {name=l51 sig_type=std_logic lab=t1}
T {matched to T1P} 210 1327 0 0 0.2 0.2 {layer=4}
N 200 1330 200 1400 {lab=sumn}
N 400 1050 400 1270 {lab=n2n}
C {sky130_fd_pr/nfet3_01v8.sym} 380 1300 0 0 {name=T2N W=1 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 1300 0 0 {name=l52 sig_type=std_logic lab=t2}
T {matched to T2P} 410 1327 0 0 0.2 0.2 {layer=4}
N 400 1330 400 1400 {lab=sumn}
N 800 1050 800 1270 {lab=n3n}
C {sky130_fd_pr/nfet3_01v8.sym} 780 1300 0 0 {name=T3N W=4 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 1300 0 0 {name=l53 sig_type=std_logic lab=t3}
T {matched to T3P} 810 1327 0 0 0.2 0.2 {layer=4}
N 800 1330 800 1400 {lab=sumn}
N 1000 1600 1600 1600 {lab=sumn}
N 1000 1400 1000 1470 {lab=sumn}
C {sky130_fd_pr/nfet3_01v8.sym} 980 1500 0 0 {name=U1N W=2.9 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 1500 0 0 {name=l54 sig_type=std_logic lab=t1b}
T {matched to U1P} 1010 1527 0 0 0.2 0.2 {layer=4}
N 1000 1530 1000 1600 {lab=sumn}
N 1200 1400 1200 1470 {lab=sumn}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1500 0 0 {name=U2N W=0.72 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1500 0 0 {name=l55 sig_type=std_logic lab=t2b}
T {matched to U2P} 1210 1527 0 0 0.2 0.2 {layer=4}
N 1200 1530 1200 1600 {lab=sumn}
N 1400 1400 1400 1470 {lab=sumn}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 1500 0 0 {name=U3N W=2.9 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1500 0 0 {name=l56 sig_type=std_logic lab=t3b}
T {matched to U3P} 1410 1527 0 0 0.2 0.2 {layer=4}
N 1400 1530 1400 1600 {lab=sumn}

T {integrating capacitors and pd reset} 1720 480 0 0 0.4 0.4 {}
C {capa.sym} 1760 660 0 0 {name=Cwire_sump value=20f m=1}
N 1760 600 1760 630 {lab=sump}
N 1760 690 1760 720 {lab=vss}
C {lab_pin.sym} 1760 720 0 0 {name=l57 sig_type=std_logic lab=vss}
T {plate routing} 1775 700 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 660 0 0 {name=CIP W=70.56 L=70.56 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1960 600 1960 630 {lab=sump}
N 1960 690 1960 760 {lab=srvp}
T {10 pF} 1975 705 0 0 0.2 0.2 {layer=4}
N 1960 760 2500 760 {lab=srvp}
C {iopin.sym} 2500 760 0 0 {name=p7 lab=srvp}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 680 0 0 {name=MRN1 W=0.42 L=1 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2160 680 0 0 {name=l58 sig_type=std_logic lab=pdi}
N 2200 600 2200 650 {lab=sump}
N 2200 710 2200 760 {lab=srvp}
T {long: pA leakage} 2210 707 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 680 2 1 {name=MRP1 W=0.42 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 680 0 0 {name=l59 sig_type=std_logic lab=pdb}
N 2400 600 2400 650 {lab=sump}
N 2400 710 2400 760 {lab=srvp}
T {p half, as MRN1} 2410 625 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 2500 600 0 1 {name=l60 sig_type=std_logic lab=sump}

C {capa.sym} 1760 1460 0 0 {name=Cwire_sumn value=20f m=1}
N 1760 1400 1760 1430 {lab=sumn}
N 1760 1490 1760 1520 {lab=vss}
C {lab_pin.sym} 1760 1520 0 0 {name=l61 sig_type=std_logic lab=vss}
T {plate routing} 1775 1500 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1460 0 0 {name=CIN W=70.56 L=70.56 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1960 1400 1960 1430 {lab=sumn}
N 1960 1490 1960 1560 {lab=srvn}
T {10 pF} 1975 1505 0 0 0.2 0.2 {layer=4}
N 1960 1560 2500 1560 {lab=srvn}
C {iopin.sym} 2500 1560 0 0 {name=p8 lab=srvn}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 1480 0 0 {name=MRN2 W=0.42 L=1 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2160 1480 0 0 {name=l62 sig_type=std_logic lab=pdi}
N 2200 1400 2200 1450 {lab=sumn}
N 2200 1510 2200 1560 {lab=srvn}
T {as MRN1} 2210 1507 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 1480 2 1 {name=MRP2 W=0.42 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 1480 0 0 {name=l63 sig_type=std_logic lab=pdb}
N 2400 1400 2400 1450 {lab=sumn}
N 2400 1510 2400 1560 {lab=srvn}
T {as MRP1} 2410 1425 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 2500 1400 0 1 {name=l64 sig_type=std_logic lab=sumn}

T {local bias} 2650 -100 0 0 0.5 0.5 {}
N 2700 0 7800 0 {lab=vdd}
C {iopin.sym} 2700 0 0 1 {name=p1 lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 80 0 1 {name=MB0 W=40 L=0.5 nf=8 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode for the 10 uA sunk at ib} 2770 107 0 1 0.2 0.2 {layer=4}
N 2780 0 2780 50 {lab=vdd}
N 2820 80 2860 80 {lab=ib}
N 2860 80 2860 140 {lab=ib}
N 2780 110 2780 200 {lab=ib}
N 2780 140 2980 140 {lab=ib}
C {iopin.sym} 2780 200 0 1 {name=p13 lab=ib}
C {sky130_fd_pr/pfet3_01v8.sym} 2960 80 0 0 {name=MB3 W=1 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 80 0 0 {name=l65 sig_type=std_logic lab=pdb}
N 2980 0 2980 50 {lab=vdd}
N 2980 110 2980 140 {lab=ib}
T {pd: mirror off} 2990 107 0 0 0.2 0.2 {layer=4}

N 3200 720 7800 720 {lab=vss}
C {iopin.sym} 3200 720 0 1 {name=p2 lab=vss}

T {input pair} 3860 -100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4280 80 0 0 {name=MB1 W=80 L=0.5 nf=16 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4260 80 0 0 {name=l66 sig_type=std_logic lab=ib}
T {tail 20 uA, wide for ss_cold} 4310 107 0 0 0.2 0.2 {layer=4}
N 4300 0 4300 50 {lab=vdd}
N 4300 110 4300 160 {lab=tail}
N 3800 160 4800 160 {lab=tail}
C {lab_wire.sym} 4220 160 0 0 {name=l67 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8.sym} 3780 220 0 0 {name=M1 W=100 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3760 220 0 0 {name=l68 sig_type=std_logic lab=sump}
T {15 um2 for offset, short L for headroom} 3830 247 0 0 0.2 0.2 {layer=4}
N 3800 160 3800 190 {lab=tail}
N 3800 220 3930 220 {lab=tail}
N 3930 220 3930 160 {lab=tail}
N 3800 250 3800 310 {lab=y1}
C {sky130_fd_pr/pfet_01v8.sym} 3780 340 0 0 {name=M1C W=150 L=0.18 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3760 340 0 0 {name=l69 sig_type=std_logic lab=vcm}
T {cascode at vcm, raises gain} 3830 367 0 0 0.2 0.2 {layer=4}
N 3800 340 3930 340 {lab=y1}
N 3930 340 3930 280 {lab=y1}
N 3930 280 3800 280 {lab=y1}
C {lab_pin.sym} 3930 280 0 1 {name=l70 sig_type=std_logic lab=y1}
N 3800 370 3800 590 {lab=x1}
C {lab_wire.sym} 3800 470 0 0 {name=l71 sig_type=std_logic lab=x1}

C {sky130_fd_pr/pfet_01v8.sym} 4820 220 0 1 {name=M2 W=100 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4840 220 0 1 {name=l72 sig_type=std_logic lab=sumn}
T {as M1} 4790 247 0 1 0.2 0.2 {layer=4}
N 4800 160 4800 190 {lab=tail}
N 4800 220 4670 220 {lab=tail}
N 4670 220 4670 160 {lab=tail}
N 4800 250 4800 310 {lab=y2}
C {sky130_fd_pr/pfet_01v8.sym} 4820 340 0 1 {name=M2C W=150 L=0.18 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4840 340 0 1 {name=l73 sig_type=std_logic lab=vcm}
T {matched to M1C} 4790 367 0 1 0.2 0.2 {layer=4}
N 4800 340 4670 340 {lab=y2}
N 4670 340 4670 280 {lab=y2}
N 4670 280 4800 280 {lab=y2}
C {lab_pin.sym} 4670 280 0 0 {name=l74 sig_type=std_logic lab=y2}
N 4800 370 4800 590 {lab=x2}
C {lab_wire.sym} 4800 470 0 0 {name=l75 sig_type=std_logic lab=x2}

T {first-stage loads} 4080 770 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3820 620 0 1 {name=M3 W=20 L=1 nf=4 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide: x1 low, cascode Vsd at ff_hot} 3790 647 0 1 0.2 0.2 {layer=4}
N 3800 650 3800 720 {lab=vss}
N 3840 620 4760 620 {lab=mb}
C {lab_wire.sym} 4250 620 0 0 {name=l76 sig_type=std_logic lab=mb}
C {sky130_fd_pr/nfet3_01v8.sym} 4780 620 0 0 {name=M4 W=20 L=1 nf=4 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to M3} 4830 647 0 0 0.2 0.2 {layer=4}
N 4800 650 4800 720 {lab=vss}

N 3800 420 4150 420 {lab=x1}
C {sky130_fd_pr/res_high_po.sym} 3970 450 2 1 {name=RM1A W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3950 450 0 0 {name=l77 sig_type=std_logic lab=vss}
T {2 x 500k a side, CM diode only} 3985 485 0 0 0.2 0.2 {layer=4}
N 3970 480 3970 530 {lab=rm1}
C {lab_wire.sym} 3970 505 0 0 {name=l78 sig_type=std_logic lab=rm1}
C {sky130_fd_pr/res_high_po.sym} 3970 560 2 1 {name=RM1B W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3950 560 0 0 {name=l79 sig_type=std_logic lab=vss}
T {second 500k} 3985 595 0 0 0.2 0.2 {layer=4}
N 3970 590 3970 620 {lab=mb}
N 4150 420 4150 440 {lab=x1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4150 470 2 1 {name=CM1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pF: load gates follow x
at wake, CM diode at HF} 4165 515 0 0 0.2 0.2 {layer=4}
N 4150 500 4150 620 {lab=mb}
C {sky130_fd_pr/nfet3_01v8.sym} 4280 680 0 0 {name=MB4 W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4260 680 0 0 {name=l80 sig_type=std_logic lab=pdi}
T {pd: loads and drivers off} 4400 690 0 0 0.2 0.2 {layer=4}
N 4300 620 4300 650 {lab=mb}
N 4300 710 4300 720 {lab=vss}

N 4450 420 4800 420 {lab=x2}
C {sky130_fd_pr/res_high_po.sym} 4630 450 2 0 {name=RM2A W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 4650 450 0 1 {name=l81 sig_type=std_logic lab=vss}
T {matched to RM1A} 4615 485 0 1 0.2 0.2 {layer=4}
N 4630 480 4630 530 {lab=rm2}
C {lab_wire.sym} 4630 505 0 1 {name=l82 sig_type=std_logic lab=rm2}
C {sky130_fd_pr/res_high_po.sym} 4630 560 2 0 {name=RM2B W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 4650 560 0 1 {name=l83 sig_type=std_logic lab=vss}
T {second 500k, x2 side} 4615 595 0 1 0.2 0.2 {layer=4}
N 4630 590 4630 620 {lab=mb}
N 4450 420 4450 440 {lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4450 470 2 0 {name=CM2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matched to CM1} 4435 515 0 1 0.2 0.2 {layer=4}
N 4450 500 4450 620 {lab=mb}

T {output stage} 3100 -100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3340 80 0 1 {name=M7 W=70 L=1 nf=14 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3360 80 0 1 {name=l84 sig_type=std_logic lab=cmg}
T {14x MC5} 3310 107 0 1 0.2 0.2 {layer=4}
N 3320 0 3320 50 {lab=vdd}
N 3320 110 3320 490 {lab=oan}
N 3220 300 3320 300 {lab=oan}
C {iopin.sym} 3220 300 0 1 {name=p6 lab=oan}
C {sky130_fd_pr/nfet3_01v8.sym} 3340 520 0 1 {name=M5 W=132 L=1 nf=24 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6.6x M3, balances the CMFB pair} 3310 567 0 1 0.2 0.2 {layer=4}
N 3320 550 3320 720 {lab=vss}
N 3360 520 3800 520 {lab=x1}

T {Miller compensation} 3420 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3500 350 0 1 {name=RZ1 W=1.41 L=8 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3520 350 0 1 {name=l85 sig_type=std_logic lab=vss}
T {nulling, about 2k} 3485 412 0 1 0.2 0.2 {layer=4}
N 3500 380 3500 400 {lab=oan}
N 3500 400 3320 400 {lab=oan}
N 3500 320 3500 290 {lab=z1}
N 3500 290 3680 290 {lab=z1}
N 3680 290 3680 320 {lab=z1}
C {lab_wire.sym} 3620 290 0 0 {name=l86 sig_type=std_logic lab=z1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3680 350 0 1 {name=CC1 W=17.17 L=17.17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.6 pF} 3665 395 0 1 0.2 0.2 {layer=4}
N 3680 380 3680 420 {lab=x1}
N 3680 420 3800 420 {lab=x1}

T {output stage} 5160 -100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet3_01v8.sym} 5260 80 0 0 {name=M8 W=70 L=1 nf=14 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5240 80 0 0 {name=l87 sig_type=std_logic lab=cmg}
T {14x MC5} 5290 107 0 0 0.2 0.2 {layer=4}
N 5280 0 5280 50 {lab=vdd}
N 5280 110 5280 490 {lab=oap}
N 5280 300 5380 300 {lab=oap}
C {iopin.sym} 5380 300 0 0 {name=p5 lab=oap}
C {sky130_fd_pr/nfet3_01v8.sym} 5260 520 0 0 {name=M6 W=132 L=1 nf=24 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6.6x M4} 5290 567 0 0 0.2 0.2 {layer=4}
N 5280 550 5280 720 {lab=vss}
N 4800 520 5240 520 {lab=x2}

T {Miller compensation} 4930 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 5100 350 0 0 {name=RZ2 W=1.41 L=8 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 5080 350 0 0 {name=l88 sig_type=std_logic lab=vss}
T {nulling, about 2k} 5115 412 0 0 0.2 0.2 {layer=4}
N 5100 380 5100 400 {lab=oap}
N 5100 400 5280 400 {lab=oap}
N 5100 320 5100 290 {lab=z2}
N 4920 290 5100 290 {lab=z2}
N 4920 290 4920 320 {lab=z2}
C {lab_wire.sym} 5040 290 0 0 {name=l89 sig_type=std_logic lab=z2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4920 350 0 0 {name=CC2 W=17.17 L=17.17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.6 pF} 4935 395 0 0 0.2 0.2 {layer=4}
N 4920 380 4920 420 {lab=x2}
N 4800 420 4920 420 {lab=x2}

T {CMFB sense divider} 5640 120 0 0 0.5 0.5 {}
N 5700 240 5920 240 {lab=srvp}
C {lab_pin.sym} 5700 240 0 0 {name=l90 sig_type=std_logic lab=srvp}
N 5700 240 5700 270 {lab=srvp}
N 5920 240 5920 270 {lab=srvp}
C {sky130_fd_pr/res_high_po.sym} 5700 300 2 1 {name=RD1 W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 5680 300 0 0 {name=l91 sig_type=std_logic lab=vss}
T {500k unit, scm = sum / 4} 5715 345 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5920 300 0 0 {name=CD1 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {50 fF, compensated} 5935 345 0 0 0.2 0.2 {layer=4}
N 6140 240 6360 240 {lab=srvn}
C {lab_pin.sym} 6140 240 0 0 {name=l92 sig_type=std_logic lab=srvn}
N 6140 240 6140 270 {lab=srvn}
N 6360 240 6360 270 {lab=srvn}
C {sky130_fd_pr/res_high_po.sym} 6140 300 2 1 {name=RD2 W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 6120 300 0 0 {name=l93 sig_type=std_logic lab=vss}
T {as RD1} 6155 345 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6360 300 0 0 {name=CD2 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {as CD1} 6375 345 0 0 0.2 0.2 {layer=4}
N 5700 330 5700 380 {lab=scm}
N 5920 330 5920 380 {lab=scm}
N 6140 330 6140 380 {lab=scm}
N 6360 330 6360 380 {lab=scm}
N 5700 380 6540 380 {lab=scm}
C {lab_wire.sym} 6080 380 0 0 {name=l94 sig_type=std_logic lab=scm}
N 5700 380 5700 430 {lab=scm}
N 5920 380 5920 430 {lab=scm}
N 6140 380 6140 430 {lab=scm}
N 6360 380 6360 430 {lab=scm}
C {sky130_fd_pr/res_high_po.sym} 5700 460 2 1 {name=RD3 W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 5680 460 0 0 {name=l95 sig_type=std_logic lab=vss}
T {lower leg, as RD1} 5715 505 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 5920 460 2 1 {name=RD4 W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 5900 460 0 0 {name=l96 sig_type=std_logic lab=vss}
T {as RD3} 5935 505 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6140 460 0 0 {name=CD3 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {as CD1} 6155 505 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6360 460 0 0 {name=CD4 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {as CD1} 6375 505 0 0 0.2 0.2 {layer=4}
N 5700 490 5700 560 {lab=sdb}
N 5920 490 5920 560 {lab=sdb}
N 6140 490 6140 720 {lab=vss}
N 6360 490 6360 720 {lab=vss}

N 5700 560 5810 560 {lab=sdb}
N 5810 560 5920 560 {lab=sdb}
C {lab_wire.sym} 5870 560 0 0 {name=l105 sig_type=std_logic lab=sdb}
N 5810 560 5810 590 {lab=sdb}
C {sky130_fd_pr/nfet3_01v8.sym} 5790 620 0 0 {name=MSD W=4 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5770 620 0 0 {name=l106 sig_type=std_logic lab=pdb}
T {opens the divider in pd,
Ron about 1% of the 250k leg} 5840 647 0 0 0.2 0.2 {layer=4}
N 5810 650 5810 720 {lab=vss}
N 6540 380 6540 220 {lab=scm}
N 6540 220 6810 220 {lab=scm}

T {CMFB amplifier} 6760 -100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet3_01v8.sym} 6980 80 0 0 {name=MB2 W=40 L=0.5 nf=8 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6960 80 0 0 {name=l97 sig_type=std_logic lab=ib}
T {CMFB tail 10 uA} 7010 107 0 0 0.2 0.2 {layer=4}
N 7000 0 7000 50 {lab=vdd}
N 7000 110 7000 160 {lab=tailc}
N 6850 160 7150 160 {lab=tailc}
C {lab_wire.sym} 6940 160 0 0 {name=l98 sig_type=std_logic lab=tailc}
C {sky130_fd_pr/pfet_01v8.sym} 6830 220 0 0 {name=MC1 W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {short L for headroom, as M1} 6880 247 0 0 0.2 0.2 {layer=4}
N 6850 160 6850 190 {lab=tailc}
N 6850 220 6970 220 {lab=tailc}
N 6970 220 6970 160 {lab=tailc}
C {sky130_fd_pr/pfet_01v8.sym} 7170 220 0 1 {name=MC2 W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MC1} 7140 275 0 1 0.2 0.2 {layer=4}
N 7150 160 7150 190 {lab=tailc}
N 7150 220 7030 220 {lab=tailc}
N 7030 220 7030 160 {lab=tailc}
N 7190 220 7260 220 {lab=vcm}
C {iopin.sym} 7260 220 0 0 {name=p9 lab=vcm}
N 6850 250 6850 590 {lab=dc1}
C {lab_wire.sym} 6850 400 0 0 {name=l99 sig_type=std_logic lab=dc1}
N 7150 250 7150 590 {lab=dc2}
C {lab_wire.sym} 7150 400 0 0 {name=l100 sig_type=std_logic lab=dc2}
C {sky130_fd_pr/nfet3_01v8.sym} 6830 620 0 0 {name=MC3 W=2.5 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, 1:1 with MC4} 6880 647 0 0 0.2 0.2 {layer=4}
N 6810 620 6810 560 {lab=dc1}
N 6810 560 6850 560 {lab=dc1}
N 6850 650 6850 720 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 6600 620 0 0 {name=MB5 W=0.42 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6580 620 0 0 {name=l101 sig_type=std_logic lab=pdi}
T {pd} 6650 647 0 0 0.2 0.2 {layer=4}
N 6620 590 6620 520 {lab=dc1}
N 6620 520 6850 520 {lab=dc1}
N 6620 650 6620 720 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 7170 620 0 1 {name=MC6 W=2.5 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {balances the pair drains} 7140 647 0 1 0.2 0.2 {layer=4}
N 7190 620 7190 560 {lab=dc2}
N 7190 560 7150 560 {lab=dc2}
N 7150 650 7150 720 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 7430 80 0 0 {name=MC5 W=5 L=1 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, M7 and M8 copy 14x} 7460 107 0 0 0.2 0.2 {layer=4}
N 7450 0 7450 50 {lab=vdd}
N 7410 80 7410 140 {lab=cmg}
N 7410 140 7450 140 {lab=cmg}
N 7450 110 7450 590 {lab=cmg}
C {sky130_fd_pr/pfet3_01v8.sym} 7680 80 0 0 {name=MB6 W=1 L=0.35 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7660 80 0 0 {name=l102 sig_type=std_logic lab=pdb}
T {pd: output PMOS off} 7710 107 0 0 0.2 0.2 {layer=4}
N 7700 0 7700 50 {lab=vdd}
N 7700 110 7700 170 {lab=cmg}
N 7700 170 7450 170 {lab=cmg}
N 7450 300 7550 300 {lab=cmg}
C {lab_pin.sym} 7550 300 0 1 {name=l103 sig_type=std_logic lab=cmg}
C {sky130_fd_pr/nfet3_01v8.sym} 7430 620 0 0 {name=MC4 W=2.5 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7410 620 0 0 {name=l104 sig_type=std_logic lab=dc1}
T {1:1 copy of MC3, feeds MC5} 7460 647 0 0 0.2 0.2 {layer=4}
N 7450 650 7450 720 {lab=vss}
