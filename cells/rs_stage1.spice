.subckt rs_stage1 vdd vss inp inn oap oan outp outn srvp srvn vcm g1_0 g1_1 g1_2 g1_3 pd ib
** first gain stage: OTA1 with Rin1 array, Rf1, Rinj and vcm sense; outp = -G inp

* Control buffers
XMN_pda pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ minimum W, L 0.5 for ff_hot leakage
XMP_pda pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ 2x XMN_pda's W, L 0.5 for ff_hot leakage
XMN_pdb pdx pdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_pdb pdx pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda
XMN_g10a g10b g1_0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_g10a g10b g1_0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda
XMN_g10b gs0 g10b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_g10b gs0 g10b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda
XMN_g11a g11b g1_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_g11a g11b g1_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda
XMN_g11b gs1 g11b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_g11b gs1 g11b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda
XMN_g12a g12b g1_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_g12a g12b g1_2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda
XMN_g12b gs2 g12b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_g12b gs2 g12b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda
XMN_g13a g13b g1_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_g13a g13b g1_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda
XMN_g13b gs3 g13b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ same as XMN_pda
XMP_g13b gs3 g13b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 $ same as XMP_pda

* Bias and power-down
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 $ 10 uA diode from rs_bias
XMPD1 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ pd: mirrors off
XMPD2 cmg pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ pd: M7/M8 off
XMND1 xm pdx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 $ pd: M3-M6 off
XMND2 cmn pdx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 $ pd: CMFB mirror off

* Input pair
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=115.2 L=0.5 nf=24 $ 144 uA for the pair gm that the noise needs; Vsd 0.15 V at ss_cold
XM1 y1 sp tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.15 nf=80 $ weak inversion at 72 uA, W grown with the tail to hold Vsg at ss_cold
XM2 y2 sn tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.15 nf=80 $ matched to XM1
XM1C x1 vcm y1 y1 sky130_fd_pr__pfet_01v8 W=800 L=0.18 nf=80 $ cascode at vcm holds pair Vsd 0.18-0.27 V
XM2C x2 vcm y2 y2 sky130_fd_pr__pfet_01v8 W=800 L=0.18 nf=80 $ matched to XM1C

* First-stage loads
XM3 x1 xm vss vss sky130_fd_pr__nfet_01v8 W=54 L=2 nf=9 $ W/L 27 at L 2: gm under the pair gm for noise, x1 low enough for the cascode at ff_hot
XM4 x2 xm vss vss sky130_fd_pr__nfet_01v8 W=54 L=2 nf=9 $ matched to XM3
XRX1 x1 xa vss sky130_fd_pr__res_high_po W=0.35 L=400 $ about 750 k a side: CM diode, DM open
XRX2 xa xm vss sky130_fd_pr__res_high_po W=0.35 L=400 $ second half of the 750 k on the x1 side
XRX3 x2 xb vss sky130_fd_pr__res_high_po W=0.35 L=400 $ x2 side, matched to XRX1
XRX4 xb xm vss sky130_fd_pr__res_high_po W=0.35 L=400 $ second half of the 750 k on the x2 side
XCX1 x1 xm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ keeps M3/M4 a diode for CM at high f
XCX2 x2 xm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ matched to XCX1

* Output stage
XM5 oan x1 vss vss sky130_fd_pr__nfet_01v8 W=126 L=2 nf=21 $ 2.33 x M3: 168 uA in the output stage
XM6 oap x2 vss vss sky130_fd_pr__nfet_01v8 W=126 L=2 nf=21 $ 2.33 x M4, matched to XM5
XM7 oap cmg vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=1 nf=18 $ 18x MPC3, set by CMFB
XM8 oan cmg vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=1 nf=18 $ matched to XM7

* Miller compensation
XCC1 x1 za sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 $ 1.7 pF: 66 deg at ff_hot with the wide pair
XRZ1 za oan vss sky130_fd_pr__res_high_po W=1.41 L=2 $ about 740 ohm
XCC2 x2 zb sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=1 $ matched to XCC1
XRZ2 zb oap vss sky130_fd_pr__res_high_po W=1.41 L=2 $ matched to XRZ1

* CMFB sense divider
XRS1a outp cs1 vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ 200 k units, out CM / 4
XRS1b cs1 cs vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ second half of the 200 k unit
XCS1 outp cs sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 $ larger than below: phase lead
XRS2a outn cs2 vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ outn side, matched to XRS1a
XRS2b cs2 cs vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ matched to XRS1b
XCS2 outn cs sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 $ matched to XCS1
XRS3a cs cs3 vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ 200 k unit to vss, as XRS1a
XRS3b cs3 csb vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ second half of that unit, as XRS1b
XCS3 cs vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ smaller than XCS1, so the divider leads
XRS4a cs cs4 vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ same as XRS3a
XRS4b cs4 csb vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ same as XRS3b
XCS4 cs vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ same as XCS3
XMSC csb pdb vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 $ opens the divider in pd; Ron about 1% of the 100 k leg

* CMFB amplifier
XMTC ctail ib vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 $ 20 uA
XMC1 cmn cs ctail ctail sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 $ gates near 0.3 V for headroom
XMC2 cd2 vcm ctail ctail sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 $ matched to XMC1
XMNC1 cmn cmn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 $ diode for XMC1, 1:1 with XMNC3
XMNC2 cd2 cd2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 $ balances MC2
XMNC3 cmg cmn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 $ 1:1 copy of XMNC1, feeds XMPC3
XMPC3 cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 $ drives M7/M8

* Feedback Rf1
XSWFP sfp pdb sp vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.15 nf=4 $ always on, cancels Rin switch Ron
XSWFN sfn pdb sn vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.15 nf=4 $ matched to XSWFP
XRFP1 outp rfp1 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ 8 units, 20.0 k with the switch
XRFP2 rfp1 rfp2 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ same as XRFP1
XRFP3 rfp2 rfp3 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ same as XRFP1
XRFP4 rfp3 rfp4 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ same as XRFP1
XRFP5 rfp4 rfp5 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ same as XRFP1
XRFP6 rfp5 rfp6 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ same as XRFP1
XRFP7 rfp6 rfp7 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ same as XRFP1
XRFP8 rfp7 sfp vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ same as XRFP1
XRFN1 outn rfn1 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ matched to XRFP1
XRFN2 rfn1 rfn2 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ matched to XRFP1
XRFN3 rfn2 rfn3 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ matched to XRFP1
XRFN4 rfn3 rfn4 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ matched to XRFP1
XRFN5 rfn4 rfn5 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ matched to XRFP1
XRFN6 rfn5 rfn6 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ matched to XRFP1
XRFN7 rfn6 rfn7 vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ matched to XRFP1
XRFN8 rfn7 sfn vss sky130_fd_pr__res_high_po W=1.41 L=9.52 $ matched to XRFP1
XCFP outp sp sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 $ lead for the 800 um pair gate capacitance at the summing node
XCFN outn sn sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 $ matched to XCFP

* Input branch 0 dB
XRIP0_1 inp rip0_1 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ 20 k total with 100 ohm source and switch
XRIP0_2 rip0_1 rip0_2 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ same as XRIP0_1
XRIP0_3 rip0_2 rip0_3 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ same as XRIP0_1
XRIP0_4 rip0_3 rip0_4 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ same as XRIP0_1
XRIP0_5 rip0_4 rip0_5 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ same as XRIP0_1
XRIP0_6 rip0_5 rip0_6 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ same as XRIP0_1
XRIP0_7 rip0_6 rip0_7 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ same as XRIP0_1
XRIP0_8 rip0_7 sip0 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ same as XRIP0_1
XSWIP0 sip0 gs0 sp vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.15 nf=4 $ Ron/R as the Rf switch
XRIN0_1 inn rin0_1 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ matched to XRIP0_1
XRIN0_2 rin0_1 rin0_2 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ matched to XRIP0_1
XRIN0_3 rin0_2 rin0_3 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ matched to XRIP0_1
XRIN0_4 rin0_3 rin0_4 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ matched to XRIP0_1
XRIN0_5 rin0_4 rin0_5 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ matched to XRIP0_1
XRIN0_6 rin0_5 rin0_6 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ matched to XRIP0_1
XRIN0_7 rin0_6 rin0_7 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ matched to XRIP0_1
XRIN0_8 rin0_7 sin0 vss sky130_fd_pr__res_high_po W=1.41 L=9.466 $ matched to XRIP0_1
XSWIN0 sin0 gs0 sn vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.15 nf=4 $ matched to XSWIP0

* Input branch 6 dB
XRIP1_1 inp rip1_1 vss sky130_fd_pr__res_high_po W=1.41 L=9.433 $ 10.02 k total with 100 ohm source and switch
XRIP1_2 rip1_1 rip1_2 vss sky130_fd_pr__res_high_po W=1.41 L=9.433 $ same as XRIP1_1
XRIP1_3 rip1_2 rip1_3 vss sky130_fd_pr__res_high_po W=1.41 L=9.433 $ same as XRIP1_1
XRIP1_4 rip1_3 sip1 vss sky130_fd_pr__res_high_po W=1.41 L=9.433 $ same as XRIP1_1
XSWIP1 sip1 gs1 sp vss sky130_fd_pr__nfet_01v8 W=14.371 L=0.15 nf=8 $ Ron/R as the Rf switch
XRIN1_1 inn rin1_1 vss sky130_fd_pr__res_high_po W=1.41 L=9.433 $ matched to XRIP1_1
XRIN1_2 rin1_1 rin1_2 vss sky130_fd_pr__res_high_po W=1.41 L=9.433 $ matched to XRIP1_1
XRIN1_3 rin1_2 rin1_3 vss sky130_fd_pr__res_high_po W=1.41 L=9.433 $ matched to XRIP1_1
XRIN1_4 rin1_3 sin1 vss sky130_fd_pr__res_high_po W=1.41 L=9.433 $ matched to XRIP1_1
XSWIN1 sin1 gs1 sn vss sky130_fd_pr__nfet_01v8 W=14.371 L=0.15 nf=8 $ matched to XSWIP1

* Input branch 12 dB
XRIP2_1 inp rip2_1 vss sky130_fd_pr__res_high_po W=1.41 L=9.355 $ 5.024 k total with 100 ohm source and switch
XRIP2_2 rip2_1 sip2 vss sky130_fd_pr__res_high_po W=1.41 L=9.355 $ same as XRIP2_1
XSWIP2 sip2 gs2 sp vss sky130_fd_pr__nfet_01v8 W=28.662 L=0.15 nf=16 $ Ron/R as the Rf switch
XRIN2_1 inn rin2_1 vss sky130_fd_pr__res_high_po W=1.41 L=9.355 $ matched to XRIP2_1
XRIN2_2 rin2_1 sin2 vss sky130_fd_pr__res_high_po W=1.41 L=9.355 $ matched to XRIP2_1
XSWIN2 sin2 gs2 sn vss sky130_fd_pr__nfet_01v8 W=28.662 L=0.15 nf=16 $ matched to XSWIP2

* Input branch 18 dB
XRIP3_1 inp sip3 vss sky130_fd_pr__res_high_po W=1.41 L=9.163 $ 2.518 k total with 100 ohm source and switch
XSWIP3 sip3 gs3 sp vss sky130_fd_pr__nfet_01v8 W=57.188 L=0.15 nf=32 $ Ron/R as the Rf switch
XRIN3_1 inn sin3 vss sky130_fd_pr__res_high_po W=1.41 L=9.163 $ matched to XRIP3_1
XSWIN3 sin3 gs3 sn vss sky130_fd_pr__nfet_01v8 W=57.188 L=0.15 nf=32 $ matched to XSWIP3

* Servo injection Rinj
XRJP1 srvp rjp1 vss sky130_fd_pr__res_high_po W=1.41 L=42.214 $ 4 units, 40 k
XRJP2 rjp1 rjp2 vss sky130_fd_pr__res_high_po W=1.41 L=42.214 $ same as XRJP1
XRJP3 rjp2 rjp3 vss sky130_fd_pr__res_high_po W=1.41 L=42.214 $ same as XRJP1
XRJP4 rjp3 sp vss sky130_fd_pr__res_high_po W=1.41 L=42.214 $ same as XRJP1
XRJN1 srvn rjn1 vss sky130_fd_pr__res_high_po W=1.41 L=42.214 $ matched to XRJP1
XRJN2 rjn1 rjn2 vss sky130_fd_pr__res_high_po W=1.41 L=42.214 $ matched to XRJP1
XRJN3 rjn2 rjn3 vss sky130_fd_pr__res_high_po W=1.41 L=42.214 $ matched to XRJP1
XRJN4 rjn3 sn vss sky130_fd_pr__res_high_po W=1.41 L=42.214 $ matched to XRJP1

* Input common-mode sense
XRV1 inp vcm vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ from inp, same as XRV3
XRV2 inn vcm vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ from inn, same as XRV3
XRV3 vcm vcmb vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ 50 k down: vcm = input CM / 2
XRV4 vcm vcmb vss sky130_fd_pr__res_high_po W=0.35 L=99.54 $ with XRV3 in parallel, the 50 k down
XMSV vcmb pdb vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 $ opens the sense in pd, so the inputs feed nothing
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ filter
.ends
