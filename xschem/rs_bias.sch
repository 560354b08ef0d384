v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rs_bias: 10 uA reference mirrored to three NMOS sinks} -940 -520 0 0 0.5 0.5 {}
T {pd buffer} -900 -410 0 0 0.4 0.4 {layer=8}
T {reference diode} -440 -410 0 0 0.4 0.4 {layer=8}
T {sink mirror} -60 -10 0 0 0.4 0.4 {layer=8}
N -940 -340 780 -340 {lab=vdd}
N -940 200 780 200 {lab=vss}
C {iopin.sym} -940 -340 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -940 200 0 1 {name=p_vss lab=vss}
C {iopin.sym} -920 -140 0 1 {name=p_pd lab=pd}
C {iopin.sym} -420 -100 0 1 {name=p_iref lab=iref}
C {iopin.sym} 780 -100 0 0 {name=p_ib1 lab=ib1}
C {iopin.sym} 780 -70 0 0 {name=p_ib2 lab=ib2}
C {iopin.sym} 780 -40 0 0 {name=p_ib3 lab=ib3}

N -800 -340 -800 -230 {lab=vdd}
N -800 -230 -800 -200 {lab=vdd}
N -800 -170 -800 -110 {lab=pdb}
N -800 -80 -800 -50 {lab=vss}
N -800 -50 -800 200 {lab=vss}
N -840 -200 -840 -80 {lab=pd}
N -920 -140 -840 -140 {lab=pd}
N -800 -140 -620 -140 {lab=pdb}
C {lab_wire.sym} -700 -140 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} -820 -200 0 0 {name=MP1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
T {L 0.5: ff_hot leakage} -790 -172 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -820 -80 0 0 {name=MN1
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
T {half MP1's W, L 0.5} -790 -45 0 0 0.2 0.2 {layer=4}

N -580 -340 -580 -230 {lab=vdd}
N -580 -230 -580 -200 {lab=vdd}
N -580 -170 -580 -110 {lab=pdi}
N -580 -80 -580 -50 {lab=vss}
N -580 -50 -580 200 {lab=vss}
N -620 -200 -620 -80 {lab=pdb}
N -580 -140 -520 -140 {lab=pdi}
C {lab_pin.sym} -520 -140 0 1 {name=l2 sig_type=std_logic lab=pdi}
C {sky130_fd_pr/pfet_01v8.sym} -600 -200 0 0 {name=MP2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
T {as MP1} -570 -172 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -600 -80 0 0 {name=MN2
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
T {as MN1} -570 -45 0 0 0.2 0.2 {layer=4}

N -320 -340 -320 -230 {lab=vdd}
N -320 -230 -320 -200 {lab=vdd}
N -320 -170 -320 -100 {lab=iref}
N -420 -100 -160 -100 {lab=iref}
N -280 -200 -280 -100 {lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 1 {name=MPR
L=6
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
T {10 uA reference diode;
strong inversion and 72 um2:
the copy's error is common
to all three stages} -330 -172 0 1 0.2 0.2 {layer=4}

N -160 -120 -160 -100 {lab=iref}
N -160 -180 -160 -200 {lab=pg}
N -230 -150 -200 -150 {lab=pdb}
N -160 -150 -60 -150 {lab=vss}
C {lab_pin.sym} -230 -150 0 0 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -60 -150 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -180 -150 0 0 {name=MNS
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
T {gate switch, no drop in the copy} -150 -125 0 0 0.2 0.2 {layer=4}

N -160 -200 -40 -200 {lab=pg}
N -40 -200 180 -200 {lab=pg}
C {lab_wire.sym} 120 -200 0 0 {name=l5 sig_type=std_logic lab=pg}
N -40 -340 -40 -260 {lab=vdd}
N -40 -260 -40 -230 {lab=vdd}
N -110 -230 -80 -230 {lab=pdb}
C {lab_pin.sym} -110 -230 0 0 {name=l6 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} -60 -230 0 0 {name=MPU
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
T {copy off in pd} -30 -280 0 0 0.2 0.2 {layer=4}

N 220 -340 220 -230 {lab=vdd}
N 220 -230 220 -200 {lab=vdd}
N 220 -170 220 40 {lab=nd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPC
L=6
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
T {10 uA, 1:1 copy of MPR,
0.5 % sigma} 230 -172 0 0 0.2 0.2 {layer=4}

N 0 40 220 40 {lab=nd}
N 220 40 700 40 {lab=nd}
C {lab_wire.sym} 340 40 0 0 {name=l7 sig_type=std_logic lab=nd}
N 0 40 0 70 {lab=nd}
N 0 100 0 130 {lab=vss}
N 0 130 0 200 {lab=vss}
N -80 100 -40 100 {lab=pdi}
C {lab_pin.sym} -80 100 0 0 {name=l8 sig_type=std_logic lab=pdi}
C {sky130_fd_pr/nfet_01v8.sym} -20 100 0 0 {name=MNP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
T {gates off in pd} 10 140 0 0 0.2 0.2 {layer=4}

N 220 40 220 70 {lab=nd}
N 220 100 220 130 {lab=vss}
N 220 130 220 200 {lab=vss}
N 260 40 260 100 {lab=nd}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 1 {name=MND
L=8
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
T {long L, strong inversion:
0.46 % sigma a sink;
outputs sit 0.9 V to vdd-0.5} 230 150 0 0 0.2 0.2 {layer=4}

N 380 40 380 100 {lab=nd}
N 420 100 420 130 {lab=vss}
N 420 130 420 200 {lab=vss}
N 420 70 420 -100 {lab=ib1}
N 420 -100 780 -100 {lab=ib1}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNO1
L=8
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
T {to rs_stage1} 430 140 0 0 0.2 0.2 {layer=4}

N 540 40 540 100 {lab=nd}
N 580 100 580 130 {lab=vss}
N 580 130 580 200 {lab=vss}
N 580 70 580 -70 {lab=ib2}
N 580 -70 780 -70 {lab=ib2}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MNO2
L=8
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
T {to rs_stage2} 590 140 0 0 0.2 0.2 {layer=4}

N 700 40 700 100 {lab=nd}
N 740 100 740 130 {lab=vss}
N 740 130 740 200 {lab=vss}
N 740 70 740 -40 {lab=ib3}
N 740 -40 780 -40 {lab=ib3}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MNO3
L=8
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
T {to rs_servo} 750 140 0 0 0.2 0.2 {layer=4}
