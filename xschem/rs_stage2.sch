v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rs_stage2: second gain stage, 0 or 12 dB, fully differential Miller OTA} -2360 -880 0 0 0.6 0.6 {}
T {input and feedback resistors, p side} -2360 -770 0 0 0.4 0.4 {layer=8}
T {Each resistor is two 39.8k to 40.0k segments of 1.41 um poly, in series
or in parallel, so each has 0.10 % sigma with its heads (I/Q gain match).
Values at tt.} -1760 -790 0 0 0.2 0.2 {layer=4}
T {input and feedback resistors, n side} -2360 -340 0 0 0.4 0.4 {layer=8}
T {control buffers} -2300 80 0 0 0.4 0.4 {layer=8}
T {output stage} -920 -770 0 0 0.4 0.4 {layer=8}
T {bias and power-down} -620 -770 0 0 0.4 0.4 {layer=8}
T {input pair} -60 -495 0 0 0.4 0.4 {layer=8}
T {Miller compensation} -760 -360 0 0 0.3 0.3 {layer=8}
T {Miller compensation} 560 -360 0 0 0.3 0.3 {layer=8}
T {first-stage loads} -170 -76 0 0 0.3 0.3 {layer=8}
T {output stage} 760 -770 0 0 0.4 0.4 {layer=8}
T {CMFB sense divider} 1000 -540 0 0 0.4 0.4 {layer=8}
T {CMFB amplifier} 1600 -770 0 0 0.4 0.4 {layer=8}

N -2360 -700 2360 -700 {lab=vdd}
N -2360 40 2360 40 {lab=vss}
C {iopin.sym} -2360 -700 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -2360 40 0 1 {name=p_vss lab=vss}

N -2360 -660 -1960 -660 {lab=inp}
C {iopin.sym} -2360 -660 0 1 {name=p_inp lab=inp}
N -2280 -630 -2280 -645 {lab=rap_mid}
C {lab_pin.sym} -2280 -645 0 0 {name=l75 sig_type=std_logic lab=rap_mid}
N -2280 -570 -2280 -510 {lab=rap}
C {lab_wire.sym} -2280 -540 0 0 {name=l1 sig_type=std_logic lab=rap}
C {sky130_fd_pr/res_high_po.sym} -2280 -600 2 0 {name=RAP1
W=1.41
L=171.27
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -2260 -600 0 1 {name=l2 sig_type=std_logic lab=vss}
T {0 dB: 80.00k with switch} -2270 -558 0 0 0.2 0.2 {layer=4}
N -2120 -660 -2120 -630 {lab=inp}
N -2120 -570 -2120 -545 {lab=rap_mid}
C {lab_pin.sym} -2120 -545 0 1 {name=l76 sig_type=std_logic lab=rap_mid}
C {sky130_fd_pr/res_high_po.sym} -2120 -600 2 0 {name=RAP2
W=1.41
L=171.27
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -2100 -600 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -2300 -480 0 0 {name=SAP
L=0.15
W=4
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
C {lab_pin.sym} -2320 -480 0 0 {name=l3 sig_type=std_logic lab=g2b}
N -2280 -480 -2160 -480 {lab=vss}
C {lab_pin.sym} -2160 -480 0 1 {name=l4 sig_type=std_logic lab=vss}
T {434 ohm at tt} -2270 -445 0 0 0.2 0.2 {layer=4}
N -2280 -450 -2280 -420 {lab=sp}

N -1960 -660 -1960 -630 {lab=inp}
N -1960 -570 -1960 -510 {lab=rbp}
C {lab_wire.sym} -1960 -540 0 0 {name=l5 sig_type=std_logic lab=rbp}
C {sky130_fd_pr/res_high_po.sym} -1960 -600 2 0 {name=RBP1
W=1.41
L=172.08
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -1940 -600 0 1 {name=l6 sig_type=std_logic lab=vss}
T {12 dB: 20.10k with switch} -1950 -558 0 0 0.2 0.2 {layer=4}
N -1960 -660 -1800 -660 {lab=inp}
N -1800 -660 -1800 -630 {lab=inp}
N -1800 -570 -1800 -545 {lab=rbp}
C {lab_pin.sym} -1800 -545 0 1 {name=l78 sig_type=std_logic lab=rbp}
C {sky130_fd_pr/res_high_po.sym} -1800 -600 2 0 {name=RBP2
W=1.41
L=172.08
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -1780 -600 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1980 -480 0 0 {name=SBP
L=0.15
W=15.92
nf=8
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
C {lab_pin.sym} -2000 -480 0 0 {name=l7 sig_type=std_logic lab=g2i}
N -1960 -480 -1840 -480 {lab=vss}
C {lab_pin.sym} -1840 -480 0 1 {name=l8 sig_type=std_logic lab=vss}
T {3.98 x SAP} -1950 -445 0 0 0.2 0.2 {layer=4}
N -1960 -450 -1960 -420 {lab=sp}

N -1640 -660 -1260 -660 {lab=outp}
C {lab_pin.sym} -1260 -660 0 1 {name=l9 sig_type=std_logic lab=outp}
N -1640 -630 -1640 -645 {lab=rfp_mid}
C {lab_pin.sym} -1640 -645 0 0 {name=l80 sig_type=std_logic lab=rfp_mid}
N -1640 -570 -1640 -510 {lab=rfp}
C {lab_wire.sym} -1640 -540 0 0 {name=l10 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/res_high_po.sym} -1640 -600 2 0 {name=RFP1
W=1.41
L=171.27
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -1620 -600 0 1 {name=l11 sig_type=std_logic lab=vss}
T {same as RAP1} -1630 -558 0 0 0.2 0.2 {layer=4}
N -1480 -660 -1480 -630 {lab=outp}
N -1480 -570 -1480 -545 {lab=rfp_mid}
C {lab_pin.sym} -1480 -545 0 1 {name=l81 sig_type=std_logic lab=rfp_mid}
C {sky130_fd_pr/res_high_po.sym} -1480 -600 2 0 {name=RFP2
W=1.41
L=171.27
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -1460 -600 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1660 -480 0 0 {name=SFP
L=0.15
W=4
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
C {lab_pin.sym} -1680 -480 0 0 {name=l12 sig_type=std_logic lab=pdb}
N -1640 -480 -1520 -480 {lab=vss}
C {lab_pin.sym} -1520 -480 0 1 {name=l13 sig_type=std_logic lab=vss}
T {on while active, matches SAP} -1630 -445 0 0 0.2 0.2 {layer=4}
N -1640 -450 -1640 -420 {lab=sp}

N -1320 -660 -1320 -570 {lab=outp}
N -1320 -510 -1320 -420 {lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1320 -540 2 0 {name=CFP
W=7
L=7
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {lead, cancels the summing-node pole;
larger costs bandwidth at 30 dB} -1310 -495 0 0 0.2 0.2 {layer=4}

N -2280 -420 -1240 -420 {lab=sp}
N -1240 -420 -1160 -420 {lab=sp}
C {lab_pin.sym} -1160 -420 0 1 {name=l14 sig_type=std_logic lab=sp}
C {capa.sym} -1240 -390 0 0 {name=Cwire_sp
value=15f
m=1}
N -1240 -360 -1240 -340 {lab=vss}
C {lab_pin.sym} -1240 -340 0 0 {name=l15 sig_type=std_logic lab=vss}
T {summing node} -1225 -362 0 0 0.2 0.2 {layer=4}

N -2360 -280 -1960 -280 {lab=inn}
C {iopin.sym} -2360 -280 0 1 {name=p_inn lab=inn}
N -2280 -250 -2280 -265 {lab=ran_mid}
C {lab_pin.sym} -2280 -265 0 0 {name=l83 sig_type=std_logic lab=ran_mid}
N -2280 -190 -2280 -130 {lab=ran}
C {lab_wire.sym} -2280 -160 0 0 {name=l16 sig_type=std_logic lab=ran}
C {sky130_fd_pr/res_high_po.sym} -2280 -220 2 0 {name=RAN1
W=1.41
L=171.27
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -2260 -220 0 1 {name=l17 sig_type=std_logic lab=vss}
T {matched to RAP1} -2270 -178 0 0 0.2 0.2 {layer=4}
N -2120 -280 -2120 -250 {lab=inn}
N -2120 -190 -2120 -165 {lab=ran_mid}
C {lab_pin.sym} -2120 -165 0 1 {name=l84 sig_type=std_logic lab=ran_mid}
C {sky130_fd_pr/res_high_po.sym} -2120 -220 2 0 {name=RAN2
W=1.41
L=171.27
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -2100 -220 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -2300 -100 0 0 {name=SAN
L=0.15
W=4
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
C {lab_pin.sym} -2320 -100 0 0 {name=l18 sig_type=std_logic lab=g2b}
N -2280 -100 -2160 -100 {lab=vss}
C {lab_pin.sym} -2160 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
T {matched to SAP} -2270 -65 0 0 0.2 0.2 {layer=4}
N -2280 -70 -2280 -40 {lab=sn}

N -1960 -280 -1960 -250 {lab=inn}
N -1960 -190 -1960 -130 {lab=rbn}
C {lab_wire.sym} -1960 -160 0 0 {name=l20 sig_type=std_logic lab=rbn}
C {sky130_fd_pr/res_high_po.sym} -1960 -220 2 0 {name=RBN1
W=1.41
L=172.08
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -1940 -220 0 1 {name=l21 sig_type=std_logic lab=vss}
T {matched to RBP1} -1950 -178 0 0 0.2 0.2 {layer=4}
N -1960 -280 -1800 -280 {lab=inn}
N -1800 -280 -1800 -250 {lab=inn}
N -1800 -190 -1800 -165 {lab=rbn}
C {lab_pin.sym} -1800 -165 0 1 {name=l86 sig_type=std_logic lab=rbn}
C {sky130_fd_pr/res_high_po.sym} -1800 -220 2 0 {name=RBN2
W=1.41
L=172.08
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -1780 -220 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1980 -100 0 0 {name=SBN
L=0.15
W=15.92
nf=8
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
C {lab_pin.sym} -2000 -100 0 0 {name=l22 sig_type=std_logic lab=g2i}
N -1960 -100 -1840 -100 {lab=vss}
C {lab_pin.sym} -1840 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matched to SBP} -1950 -65 0 0 0.2 0.2 {layer=4}
N -1960 -70 -1960 -40 {lab=sn}

N -1640 -280 -1260 -280 {lab=outn}
C {lab_pin.sym} -1260 -280 0 1 {name=l24 sig_type=std_logic lab=outn}
N -1640 -250 -1640 -265 {lab=rfn_mid}
C {lab_pin.sym} -1640 -265 0 0 {name=l88 sig_type=std_logic lab=rfn_mid}
N -1640 -190 -1640 -130 {lab=rfn}
C {lab_wire.sym} -1640 -160 0 0 {name=l25 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/res_high_po.sym} -1640 -220 2 0 {name=RFN1
W=1.41
L=171.27
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -1620 -220 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matched to RFP1} -1630 -178 0 0 0.2 0.2 {layer=4}
N -1480 -280 -1480 -250 {lab=outn}
N -1480 -190 -1480 -165 {lab=rfn_mid}
C {lab_pin.sym} -1480 -165 0 1 {name=l89 sig_type=std_logic lab=rfn_mid}
C {sky130_fd_pr/res_high_po.sym} -1480 -220 2 0 {name=RFN2
W=1.41
L=171.27
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -1460 -220 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1660 -100 0 0 {name=SFN
L=0.15
W=4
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
C {lab_pin.sym} -1680 -100 0 0 {name=l27 sig_type=std_logic lab=pdb}
N -1640 -100 -1520 -100 {lab=vss}
C {lab_pin.sym} -1520 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matched to SFP} -1630 -65 0 0 0.2 0.2 {layer=4}
N -1640 -70 -1640 -40 {lab=sn}

N -1320 -280 -1320 -190 {lab=outn}
N -1320 -130 -1320 -40 {lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1320 -160 2 0 {name=CFN
W=7
L=7
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {matched to CFP} -1310 -115 0 0 0.2 0.2 {layer=4}

N -2280 -40 -1240 -40 {lab=sn}
N -1240 -40 -1160 -40 {lab=sn}
C {lab_pin.sym} -1160 -40 0 1 {name=l29 sig_type=std_logic lab=sn}
C {capa.sym} -1240 -10 0 0 {name=Cwire_sn
value=15f
m=1}
N -1240 20 -1240 40 {lab=vss}
T {same as Cwire_sp} -1225 8 0 0 0.2 0.2 {layer=4}

N -2300 160 -1400 160 {lab=vdd}
N -2300 480 -1400 480 {lab=vss}
C {lab_pin.sym} -2300 160 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2300 480 0 0 {name=l31 sig_type=std_logic lab=vss}
N -2300 320 -2220 320 {lab=g2}
C {iopin.sym} -2300 320 0 1 {name=p_g2 lab=g2}
N -2220 260 -2220 380 {lab=g2}
N -2180 160 -2180 230 {lab=vdd}
N -2180 230 -2180 260 {lab=vdd}
N -2180 290 -2180 350 {lab=g2b}
N -2180 380 -2180 410 {lab=vss}
N -2180 410 -2180 480 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -2200 260 0 0 {name=MPG1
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
T {as MPP1} -2170 288 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -2200 380 0 0 {name=MNG1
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
T {as MNP1} -2170 415 0 0 0.2 0.2 {layer=4}
N -2180 320 -2000 320 {lab=g2b}
C {lab_wire.sym} -2080 320 0 0 {name=l32 sig_type=std_logic lab=g2b}
N -2000 260 -2000 380 {lab=g2b}
N -1960 160 -1960 230 {lab=vdd}
N -1960 230 -1960 260 {lab=vdd}
N -1960 290 -1960 350 {lab=g2i}
N -1960 380 -1960 410 {lab=vss}
N -1960 410 -1960 480 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1980 260 0 0 {name=MPG2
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
T {as MPP1} -1950 288 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -1980 380 0 0 {name=MNG2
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
T {as MNP1} -1950 415 0 0 0.2 0.2 {layer=4}
N -1960 320 -1900 320 {lab=g2i}
C {lab_pin.sym} -1900 320 0 1 {name=l33 sig_type=std_logic lab=g2i}

N -1800 320 -1720 320 {lab=pd}
C {iopin.sym} -1800 320 0 1 {name=p_pd lab=pd}
N -1720 260 -1720 380 {lab=pd}
N -1680 160 -1680 230 {lab=vdd}
N -1680 230 -1680 260 {lab=vdd}
N -1680 290 -1680 350 {lab=pdb}
N -1680 380 -1680 410 {lab=vss}
N -1680 410 -1680 480 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1700 260 0 0 {name=MPP1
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
T {L 0.5: ff_hot leakage} -1670 288 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -1700 380 0 0 {name=MNP1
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
T {half MPP1's W, L 0.5} -1670 415 0 0 0.2 0.2 {layer=4}
N -1680 320 -1500 320 {lab=pdb}
C {lab_wire.sym} -1580 320 0 0 {name=l34 sig_type=std_logic lab=pdb}
N -1500 260 -1500 380 {lab=pdb}
N -1460 160 -1460 230 {lab=vdd}
N -1460 230 -1460 260 {lab=vdd}
N -1460 290 -1460 350 {lab=pdi}
N -1460 380 -1460 410 {lab=vss}
N -1460 410 -1460 480 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1480 260 0 0 {name=MPP2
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
T {as MPP1} -1450 288 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -1480 380 0 0 {name=MNP2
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
T {as MNP1} -1450 415 0 0 0.2 0.2 {layer=4}
N -1460 320 -1400 320 {lab=pdi}
C {lab_pin.sym} -1400 320 0 1 {name=l35 sig_type=std_logic lab=pdi}

N -760 -700 -760 -630 {lab=vdd}
N -760 -630 -760 -600 {lab=vdd}
N -760 -570 -760 -110 {lab=oap}
N -720 -600 -680 -600 {lab=ng}
C {lab_pin.sym} -680 -600 0 1 {name=l36 sig_type=std_logic lab=ng}
C {sky130_fd_pr/pfet_01v8.sym} -740 -600 0 1 {name=M7
L=1
W=60
nf=15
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
T {15 x MC6} -770 -566 0 1 0.2 0.2 {layer=4}
N -760 -80 -760 -50 {lab=vss}
N -760 -50 -760 40 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -740 -80 0 1 {name=M5
L=1
W=120
nf=40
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
T {10 x M3} -770 -45 0 1 0.2 0.2 {layer=4}
N -720 -80 -680 -80 {lab=x1}
N -680 -80 -680 -120 {lab=x1}
N -680 -120 -420 -120 {lab=x1}
N -840 -300 -760 -300 {lab=oap}
C {iopin.sym} -840 -300 0 1 {name=p_oap lab=oap}
N -900 -230 -760 -230 {lab=oap}
C {capa.sym} -900 -200 0 0 {name=Cwire_oap
value=10f
m=1}
N -900 -170 -900 40 {lab=vss}
T {output routing
estimate} -890 -150 0 0 0.2 0.2 {layer=4}

N -620 -300 -420 -300 {lab=x1}
N -620 -300 -620 -280 {lab=x1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -250 0 1 {name=CC1
W=20
L=20
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {0.8 pF: 62 deg
at ss, -40 C,
low R and C} -602 -286 0 0 0.2 0.2 {layer=4}
N -620 -220 -620 -200 {lab=z1}
C {lab_wire.sym} -620 -210 0 1 {name=l37 sig_type=std_logic lab=z1}
C {sky130_fd_pr/res_high_po.sym} -620 -170 0 1 {name=RZ1
W=0.69
L=2
mult=1
model=res_high_po
spiceprefix=X}
T {1.5k nulling,
above 1/gm5} -610 -205 0 0 0.2 0.2 {layer=4}
N -620 -140 -760 -140 {lab=oap}
N -600 -170 -500 -170 {lab=vss}
N -500 -300 -500 -250 {lab=x1}
C {capa.sym} -500 -220 0 0 {name=Cwire_x1
value=5f
m=1}
T {x1 routing
estimate} -490 -292 0 0 0.2 0.2 {layer=4}
N -500 -190 -500 -170 {lab=vss}
N -500 -170 -500 -150 {lab=vss}
C {lab_pin.sym} -500 -150 0 0 {name=l38 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -560 -600 0 0 {name=MPU1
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
model=pfet_01v8
spiceprefix=X}
N -540 -700 -540 -630 {lab=vdd}
N -540 -630 -540 -600 {lab=vdd}
N -540 -570 -540 -550 {lab=ib}
C {lab_pin.sym} -580 -600 0 0 {name=l39 sig_type=std_logic lab=pdb}
T {tails off in pd} -530 -566 0 0 0.2 0.2 {layer=4}
N -640 -550 -180 -550 {lab=ib}
C {iopin.sym} -640 -550 0 1 {name=p_ib lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} -160 -600 0 1 {name=MB
L=1.5
W=48
nf=12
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
N -180 -700 -180 -630 {lab=vdd}
N -180 -630 -180 -600 {lab=vdd}
N -180 -570 -180 -550 {lab=ib}
N -180 -550 -100 -550 {lab=ib}
N -100 -550 -100 -600 {lab=ib}
N -140 -600 -40 -600 {lab=ib}
T {10 uA diode; 72 um2 with MT's
216 um2: 1.2 % of tail sigma} -190 -566 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -20 -600 0 0 {name=MT
L=1.5
W=144
nf=36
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
N 0 -700 0 -630 {lab=vdd}
N 0 -630 0 -600 {lab=vdd}
N 0 -570 0 -520 {lab=tail}
T {30 uA tail, Vsd 0.15 V at ss_cold} 10 -566 0 0 0.2 0.2 {layer=4}

N -420 -520 420 -520 {lab=tail}
C {lab_wire.sym} -200 -520 0 0 {name=l40 sig_type=std_logic lab=tail}
N -420 -520 -420 -490 {lab=tail}
N -420 -490 -420 -460 {lab=tail}
N -500 -460 -460 -460 {lab=sn}
C {lab_pin.sym} -500 -460 0 0 {name=l41 sig_type=std_logic lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} -440 -460 0 0 {name=M1
L=0.15
W=175
nf=35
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
T {L 0.15, W 175: tail Vsd 0.155 V at ss_cold} -410 -425 0 0 0.2 0.2 {layer=4}
N -420 -430 -420 -390 {lab=y1}
C {lab_wire.sym} -420 -410 0 0 {name=l42 sig_type=std_logic lab=y1}
N -420 -390 -420 -360 {lab=y1}
N -500 -360 -460 -360 {lab=vcm}
C {iopin.sym} -500 -360 0 1 {name=p_vcm lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} -440 -360 0 0 {name=M1C
L=0.18
W=150
nf=30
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
T {cascode at vcm: pair Vsd 0.17 to 0.29 V, A0 +17 dB} -410 -325 0 0 0.2 0.2 {layer=4}
N -420 -330 -420 -110 {lab=x1}
N -420 -300 -130 -300 {lab=x1}
C {lab_wire.sym} -360 -300 0 0 {name=l43 sig_type=std_logic lab=x1}

N -330 -300 -330 -280 {lab=x1}
C {sky130_fd_pr/res_high_po.sym} -330 -250 2 1 {name=RC1
W=0.35
L=250
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -350 -250 0 0 {name=l44 sig_type=std_logic lab=vss}
T {250k, x1 side} -225 -265 0 0 0.2 0.2 {layer=4}
N -330 -220 -330 -200 {lab=rc1}
C {lab_wire.sym} -330 -210 0 0 {name=l45 sig_type=std_logic lab=rc1}
C {sky130_fd_pr/res_high_po.sym} -330 -170 2 1 {name=RC2
W=0.35
L=250
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} -350 -170 0 0 {name=l46 sig_type=std_logic lab=vss}
T {second 250k} -225 -185 0 0 0.2 0.2 {layer=4}
N -330 -140 -330 -130 {lab=cm}
N -330 -130 330 -130 {lab=cm}
C {lab_wire.sym} -40 -130 0 0 {name=l47 sig_type=std_logic lab=cm}
N 0 -130 0 -80 {lab=cm}
N -130 -300 -130 -250 {lab=x1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -130 -220 2 1 {name=CM1
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N -130 -190 -130 -130 {lab=cm}
T {keeps M3 a diode
for CM at HF} -120 -180 0 0 0.2 0.2 {layer=4}

N -380 -80 380 -80 {lab=cm}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 1 {name=M3
L=1
W=12
nf=4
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
N -420 -80 -420 -50 {lab=vss}
N -420 -50 -420 40 {lab=vss}
T {CM diode through RC1-RC4} -430 -45 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -20 -20 0 0 {name=MPD1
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
N 0 -50 0 -80 {lab=cm}
N 0 -20 0 10 {lab=vss}
N 0 10 0 40 {lab=vss}
N -80 -20 -40 -20 {lab=pdi}
C {lab_pin.sym} -80 -20 0 0 {name=l48 sig_type=std_logic lab=pdi}
T {pd: M3/M4 off} 10 12 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} -240 -20 0 0 {name=MPD3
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
N -220 -66 -220 -50 {lab=x1}
C {lab_pin.sym} -220 -66 0 0 {name=l91 sig_type=std_logic lab=x1}
N -220 -20 -220 10 {lab=vss}
N -220 10 -220 40 {lab=vss}
C {lab_pin.sym} -260 -20 0 0 {name=l92 sig_type=std_logic lab=pdi}
T {pd: x1 to vss in a clock, L 0.5} -210 12 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 1 {name=MPD4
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
N 220 -66 220 -50 {lab=x2}
C {lab_pin.sym} 220 -66 0 1 {name=l93 sig_type=std_logic lab=x2}
N 220 -20 220 10 {lab=vss}
N 220 10 220 40 {lab=vss}
C {lab_pin.sym} 260 -20 0 1 {name=l94 sig_type=std_logic lab=pdi}
T {matched to MPD3} 210 12 0 1 0.2 0.2 {layer=4}

N 420 -520 420 -490 {lab=tail}
N 420 -490 420 -460 {lab=tail}
N 460 -460 500 -460 {lab=sp}
C {lab_pin.sym} 500 -460 0 1 {name=l49 sig_type=std_logic lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 440 -460 0 1 {name=M2
L=0.15
W=175
nf=35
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
T {matched to M1} 410 -425 0 1 0.2 0.2 {layer=4}
N 420 -430 420 -390 {lab=y2}
C {lab_wire.sym} 420 -410 0 1 {name=l50 sig_type=std_logic lab=y2}
N 420 -390 420 -360 {lab=y2}
N 460 -360 500 -360 {lab=vcm}
C {lab_pin.sym} 500 -360 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 440 -360 0 1 {name=M2C
L=0.18
W=150
nf=30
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
T {matched to M1C} 410 -325 0 1 0.2 0.2 {layer=4}
N 420 -330 420 -110 {lab=x2}
N 130 -300 420 -300 {lab=x2}
C {lab_wire.sym} 360 -300 0 1 {name=l52 sig_type=std_logic lab=x2}

N 330 -300 330 -280 {lab=x2}
C {sky130_fd_pr/res_high_po.sym} 330 -250 2 0 {name=RC3
W=0.35
L=250
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 350 -250 0 1 {name=l53 sig_type=std_logic lab=vss}
T {250k, x2 side} 225 -265 0 1 0.2 0.2 {layer=4}
N 330 -220 330 -200 {lab=rc2}
C {lab_wire.sym} 330 -210 0 1 {name=l54 sig_type=std_logic lab=rc2}
C {sky130_fd_pr/res_high_po.sym} 330 -170 2 0 {name=RC4
W=0.35
L=250
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 350 -170 0 1 {name=l55 sig_type=std_logic lab=vss}
T {second 250k} 225 -185 0 1 0.2 0.2 {layer=4}
N 330 -140 330 -130 {lab=cm}
N 130 -300 130 -250 {lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 130 -220 2 0 {name=CM2
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 130 -190 130 -130 {lab=cm}
T {matched to CM1} 120 -180 0 1 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=M4
L=1
W=12
nf=4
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
N 420 -80 420 -50 {lab=vss}
N 420 -50 420 40 {lab=vss}
T {matched to M3} 430 -45 0 0 0.2 0.2 {layer=4}

N 420 -300 620 -300 {lab=x2}
N 620 -300 620 -280 {lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -250 0 0 {name=CC2
W=20
L=20
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {matched to CC1} 610 -272 0 1 0.2 0.2 {layer=4}
N 620 -220 620 -200 {lab=z2}
C {lab_wire.sym} 620 -210 0 0 {name=l56 sig_type=std_logic lab=z2}
C {sky130_fd_pr/res_high_po.sym} 620 -170 0 0 {name=RZ2
W=0.69
L=2
mult=1
model=res_high_po
spiceprefix=X}
T {matched to RZ1} 610 -205 0 1 0.2 0.2 {layer=4}
N 620 -140 760 -140 {lab=oan}
N 500 -170 600 -170 {lab=vss}
N 500 -300 500 -250 {lab=x2}
C {capa.sym} 500 -220 0 1 {name=Cwire_x2
value=5f
m=1}
T {same as
Cwire_x1} 490 -292 0 1 0.2 0.2 {layer=4}
N 500 -190 500 -170 {lab=vss}
N 500 -170 500 -150 {lab=vss}
C {lab_pin.sym} 500 -150 0 1 {name=l57 sig_type=std_logic lab=vss}

N 760 -700 760 -630 {lab=vdd}
N 760 -630 760 -600 {lab=vdd}
N 760 -570 760 -110 {lab=oan}
N 680 -600 720 -600 {lab=ng}
C {lab_pin.sym} 680 -600 0 0 {name=l58 sig_type=std_logic lab=ng}
C {sky130_fd_pr/pfet_01v8.sym} 740 -600 0 0 {name=M8
L=1
W=60
nf=15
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
T {15 x MC6, matched to M7} 770 -566 0 0 0.2 0.2 {layer=4}
N 760 -80 760 -50 {lab=vss}
N 760 -50 760 40 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -80 0 0 {name=M6
L=1
W=120
nf=40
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
T {10 x M4, matched to M5} 770 -45 0 0 0.2 0.2 {layer=4}
N 720 -80 680 -80 {lab=x2}
N 680 -80 680 -120 {lab=x2}
N 420 -120 680 -120 {lab=x2}
N 760 -300 840 -300 {lab=oan}
C {iopin.sym} 840 -300 0 0 {name=p_oan lab=oan}
N 760 -230 900 -230 {lab=oan}
C {capa.sym} 900 -200 0 1 {name=Cwire_oan
value=10f
m=1}
N 900 -170 900 40 {lab=vss}
T {same as
Cwire_oap} 890 -150 0 1 0.2 0.2 {layer=4}

N 1000 -460 1240 -460 {lab=outp}
C {iopin.sym} 1000 -460 0 1 {name=p_outp lab=outp}
N 1060 -460 1060 -410 {lab=outp}
N 1240 -460 1240 -410 {lab=outp}
C {sky130_fd_pr/res_high_po.sym} 1060 -380 2 1 {name=RS1
W=0.35
L=160
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1040 -380 0 0 {name=l59 sig_type=std_logic lab=vss}
T {160k units, sum/4} 1070 -335 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -380 2 1 {name=CS1
W=7
L=7
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {compensated
divider} 1250 -335 0 0 0.2 0.2 {layer=4}
N 1060 -350 1060 -300 {lab=cms}
N 1240 -350 1240 -300 {lab=cms}

N 1440 -460 1720 -460 {lab=outn}
C {iopin.sym} 1720 -460 0 0 {name=p_outn lab=outn}
N 1440 -460 1440 -410 {lab=outn}
N 1640 -460 1640 -410 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -380 2 0 {name=CS2
W=7
L=7
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {same as CS1} 1430 -335 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1640 -380 2 0 {name=RS2
W=0.35
L=160
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1660 -380 0 1 {name=l60 sig_type=std_logic lab=vss}
T {same as RS1} 1630 -335 0 1 0.2 0.2 {layer=4}
N 1440 -350 1440 -300 {lab=cms}
N 1640 -350 1640 -300 {lab=cms}

N 1060 -300 1840 -300 {lab=cms}
C {lab_wire.sym} 1360 -300 0 0 {name=l61 sig_type=std_logic lab=cms}
N 1060 -300 1060 -250 {lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -220 0 0 {name=CS3
W=7
L=7
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {same as CS1} 1070 -175 0 0 0.2 0.2 {layer=4}
N 1060 -190 1060 40 {lab=vss}
N 1240 -300 1240 -250 {lab=cms}
C {sky130_fd_pr/res_high_po.sym} 1240 -220 2 1 {name=RS3
W=0.35
L=160
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 0 {name=l62 sig_type=std_logic lab=vss}
T {lower leg, as RS1} 1250 -175 0 0 0.2 0.2 {layer=4}
N 1240 -190 1240 -130 {lab=csb}
N 1440 -300 1440 -250 {lab=cms}
C {sky130_fd_pr/res_high_po.sym} 1440 -220 2 0 {name=RS4
W=0.35
L=160
mult=1
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1460 -220 0 1 {name=l63 sig_type=std_logic lab=vss}
T {same as RS3} 1430 -175 0 1 0.2 0.2 {layer=4}
N 1440 -190 1440 -130 {lab=csb}
N 1640 -300 1640 -250 {lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -220 0 1 {name=CS4
W=7
L=7
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {same as CS1} 1630 -175 0 1 0.2 0.2 {layer=4}
N 1640 -190 1640 40 {lab=vss}

N 1240 -130 1340 -130 {lab=csb}
N 1340 -130 1440 -130 {lab=csb}
C {lab_wire.sym} 1290 -130 0 0 {name=l73 sig_type=std_logic lab=csb}
N 1340 -130 1340 -100 {lab=csb}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -70 0 0 {name=MSC
L=0.5
W=10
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
C {lab_pin.sym} 1300 -70 0 0 {name=l74 sig_type=std_logic lab=pdb}
T {opens the divider in pd,
Ron about 1% of the 80k leg} 1350 -35 0 0 0.2 0.2 {layer=4}
N 1340 -70 1340 -40 {lab=vss}
N 1340 -40 1340 40 {lab=vss}

N 1620 -700 1620 -630 {lab=vdd}
N 1620 -630 1620 -600 {lab=vdd}
N 1620 -570 1620 -540 {lab=ng}
N 1620 -540 1740 -540 {lab=ng}
C {lab_pin.sym} 1580 -600 0 0 {name=l64 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPU2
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
model=pfet_01v8
spiceprefix=X}
T {M7/M8 off in pd} 1630 -566 0 0 0.2 0.2 {layer=4}
N 1780 -700 1780 -630 {lab=vdd}
N 1780 -630 1780 -600 {lab=vdd}
N 1780 -570 1780 -540 {lab=ng}
N 1740 -600 1740 -540 {lab=ng}
N 1740 -540 1780 -540 {lab=ng}
N 1780 -540 1780 -500 {lab=ng}
C {lab_pin.sym} 1780 -500 0 1 {name=l65 sig_type=std_logic lab=ng}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -600 0 0 {name=MC6
L=1
W=4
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
T {diode that M7/M8 copy 15 x} 1790 -566 0 0 0.2 0.2 {layer=4}

N 2090 -700 2090 -630 {lab=vdd}
N 2090 -630 2090 -600 {lab=vdd}
N 2090 -570 2090 -520 {lab=tc}
N 2010 -600 2050 -600 {lab=ib}
C {lab_pin.sym} 2010 -600 0 0 {name=l66 sig_type=std_logic lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 2070 -600 0 0 {name=MCT
L=1.5
W=96
nf=24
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
T {20 uA CMFB tail} 2100 -566 0 0 0.2 0.2 {layer=4}
N 1920 -520 2260 -520 {lab=tc}
C {lab_wire.sym} 2000 -520 0 0 {name=l67 sig_type=std_logic lab=tc}

N 1840 -300 1840 -460 {lab=cms}
N 1840 -460 1880 -460 {lab=cms}
N 1920 -520 1920 -490 {lab=tc}
N 1920 -490 1920 -460 {lab=tc}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -460 0 0 {name=MC1
L=0.15
W=20
nf=4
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
T {own n-well} 1930 -425 0 0 0.2 0.2 {layer=4}
N 1920 -430 1920 -110 {lab=dc1}
C {lab_wire.sym} 1920 -250 0 0 {name=l68 sig_type=std_logic lab=dc1}
N 2260 -520 2260 -490 {lab=tc}
N 2260 -490 2260 -460 {lab=tc}
N 2300 -460 2340 -460 {lab=vcm}
C {lab_pin.sym} 2340 -460 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -460 0 1 {name=MC2
L=0.15
W=20
nf=4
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
T {matched to MC1} 2250 -425 0 1 0.2 0.2 {layer=4}
N 2260 -430 2260 -110 {lab=dc2}
C {lab_wire.sym} 2260 -250 0 1 {name=l70 sig_type=std_logic lab=dc2}

N 1780 -110 1780 -150 {lab=ng}
C {lab_pin.sym} 1780 -150 0 0 {name=l71 sig_type=std_logic lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 1 {name=MC5
L=1
W=4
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
T {feeds the ng diode} 1770 -45 0 1 0.2 0.2 {layer=4}
N 1780 -80 1780 -50 {lab=vss}
N 1780 -50 1780 40 {lab=vss}
N 1820 -80 1880 -80 {lab=dc1}
N 1850 -80 1850 -140 {lab=dc1}
N 1850 -140 1920 -140 {lab=dc1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -80 0 0 {name=MC3
L=1
W=4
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
T {diode for MC1,
1:1 with MC5} 1930 -45 0 0 0.2 0.2 {layer=4}
N 1920 -80 1920 -50 {lab=vss}
N 1920 -50 1920 40 {lab=vss}
N 1920 -140 2060 -140 {lab=dc1}
N 2060 -140 2060 -110 {lab=dc1}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -80 0 0 {name=MPD2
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
C {lab_pin.sym} 2020 -80 0 0 {name=l72 sig_type=std_logic lab=pdi}
T {pd: MC5 off} 2070 -45 0 0 0.2 0.2 {layer=4}
N 2060 -80 2060 -50 {lab=vss}
N 2060 -50 2060 40 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -80 0 0 {name=MC4
L=1
W=4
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
T {balances MC2, as MC3} 2270 -45 0 0 0.2 0.2 {layer=4}
N 2220 -80 2220 -140 {lab=dc2}
N 2220 -140 2260 -140 {lab=dc2}
N 2260 -80 2260 -50 {lab=vss}
N 2260 -50 2260 40 {lab=vss}
