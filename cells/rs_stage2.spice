** rs_stage2: second gain stage, 0 or 12 dB, fully differential Miller OTA
.subckt rs_stage2 vdd vss inp inn oap oan outp outn vcm g2 pd ib

* control buffers
XMPP1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ L 0.5: off leakage at ff_hot
XMNP1 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1
XMPP2 pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMNP2 pdi pdb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1
XMPG1 g2b g2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMNG1 g2b g2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1
XMPG2 g2i g2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMNG2 g2i g2b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1

* bias and power-down
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 $ 10 uA diode
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 nf=24 $ 30 uA tail, Vsd 0.15 V at ss_cold
XMCT tc ib vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=16 $ 20 uA CMFB tail
XMPU1 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ tails off in pd
XMPU2 ng pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ M7/M8 off in pd
XMPD1 cm pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMPD2 dc1 pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1

* input pair
XM1 y1 sn tail tail sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=30 $ L 0.15 for ss_cold headroom
XM2 y2 sp tail tail sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=30
XM1C x1 vcm y1 y1 sky130_fd_pr__pfet_01v8 W=150 L=0.18 nf=30 $ cascode at vcm: pair Vsd 0.17 to 0.29 V, A0 +17 dB
XM2C x2 vcm y2 y2 sky130_fd_pr__pfet_01v8 W=150 L=0.18 nf=30

* first-stage loads
XM3 x1 cm vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 $ diode for CM through XRC
XM4 x2 cm vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4
XRC1 x1 rc1 vss sky130_fd_pr__res_high_po W=0.35 L=250 $ 2 x 250k a side
XRC2 rc1 cm vss sky130_fd_pr__res_high_po W=0.35 L=250
XRC3 x2 rc2 vss sky130_fd_pr__res_high_po W=0.35 L=250
XRC4 rc2 cm vss sky130_fd_pr__res_high_po W=0.35 L=250
XCM1 cm x1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 $ keeps M3 a diode for CM at high frequency
XCM2 cm x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* output stage
XM5 oap x1 vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=40 $ 10 x M3
XM6 oan x2 vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=40
XM7 oap ng vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1 nf=15 $ 15 x MC6
XM8 oan ng vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1 nf=15

* Miller compensation
XRZ1 oap z1 vss sky130_fd_pr__res_high_po W=0.69 L=2 $ 1.5k nulling, above 1/gm5
XRZ2 oan z2 vss sky130_fd_pr__res_high_po W=0.69 L=2
XCC1 x1 z1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 $ 0.55 pF: GBW 40 MHz at ff_hot
XCC2 x2 z2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1

* CMFB sense divider
XRS1 outp cms vss sky130_fd_pr__res_high_po W=0.35 L=160 $ 160k units: cms = (outp+outn)/4
XRS2 outn cms vss sky130_fd_pr__res_high_po W=0.35 L=160
XRS3 cms vss vss sky130_fd_pr__res_high_po W=0.35 L=160
XRS4 cms vss vss sky130_fd_pr__res_high_po W=0.35 L=160
XCS1 cms outp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ compensated divider
XCS2 cms outn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCS3 cms vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCS4 cms vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* CMFB amplifier
XMC1 dc1 cms tc tc sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 $ own n-well
XMC2 dc2 vcm tc tc sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4
XMC3 dc1 dc1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMC4 dc2 dc2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMC5 ng dc1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 $ sense-side current to the M7/M8 diode
XMC6 ng ng vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1

* input resistors
XRAP inp rap vss sky130_fd_pr__res_high_po W=0.35 L=79.0 $ 0 dB branch, 80.00k with switch at tt
XSAP rap g2b sp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 $ 434 ohm at tt
XRBP inp rbp vss sky130_fd_pr__res_high_po W=0.35 L=19.14 $ 12 dB branch, 20.10k with switch at tt
XSBP rbp g2i sp vss sky130_fd_pr__nfet_01v8 W=15.92 L=0.15 nf=8 $ 3.98 x SAP
XRAN inn ran vss sky130_fd_pr__res_high_po W=0.35 L=79.0
XSAN ran g2b sn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XRBN inn rbn vss sky130_fd_pr__res_high_po W=0.35 L=19.14
XSBN rbn g2i sn vss sky130_fd_pr__nfet_01v8 W=15.92 L=0.15 nf=8

* feedback resistors
XRFP outp rfp vss sky130_fd_pr__res_high_po W=0.35 L=79.0 $ same as XRAP
XSFP rfp pdb sp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 $ on while active, matches XSAP
XRFN outn rfn vss sky130_fd_pr__res_high_po W=0.35 L=79.0
XSFN rfn pdb sn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XCFP sp outp sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 $ lead, cancels the summing-node pole
XCFN sn outn sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1

* wiring
Cwire_sp sp vss 15f $ summing node
Cwire_sn sn vss 15f
Cwire_x1 x1 vss 5f
Cwire_x2 x2 vss 5f
Cwire_oap oap vss 10f
Cwire_oan oan vss 10f
.ends
