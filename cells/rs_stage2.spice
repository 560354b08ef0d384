** rs_stage2: second gain stage, 0 or 12 dB, fully differential Miller OTA
.subckt rs_stage2 vdd vss inp inn oap oan outp outn vcm g2 pd ib

* control buffers
XMPP1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ L 0.5: off leakage at ff_hot
XMNP1 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 $ half of XMPP1's W, L 0.5 for ff_hot leakage
XMPP2 pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ same as XMPP1
XMNP2 pdi pdb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 $ same as XMNP1
XMPG1 g2b g2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ same as XMPP1
XMNG1 g2b g2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 $ same as XMNP1
XMPG2 g2i g2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 $ same as XMPP1
XMNG2 g2i g2b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 $ same as XMNP1

* bias and power-down
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 $ 10 uA diode
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 nf=24 $ 30 uA tail, Vsd 0.15 V at ss_cold
XMCT tc ib vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=16 $ 20 uA CMFB tail
XMPU1 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ tails off in pd
XMPU2 ng pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ M7/M8 off in pd
XMPD1 cm pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ pd: M3/M4 off
XMPD2 dc1 pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ pd: MC5 off

* input pair
XM1 y1 sn tail tail sky130_fd_pr__pfet_01v8 W=175 L=0.15 nf=35 $ L 0.15, W 175: tail Vsd 0.155 V at ss_cold
XM2 y2 sp tail tail sky130_fd_pr__pfet_01v8 W=175 L=0.15 nf=35 $ matched to XM1
XM1C x1 vcm y1 y1 sky130_fd_pr__pfet_01v8 W=150 L=0.18 nf=30 $ cascode at vcm: pair Vsd 0.17 to 0.29 V, A0 +17 dB
XM2C x2 vcm y2 y2 sky130_fd_pr__pfet_01v8 W=150 L=0.18 nf=30 $ matched to XM1C

* first-stage loads
XM3 x1 cm vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 $ diode for CM through XRC
XM4 x2 cm vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 $ matched to XM3
XRC1 x1 rc1 vss sky130_fd_pr__res_high_po W=0.35 L=250 $ 2 x 250k a side
XRC2 rc1 cm vss sky130_fd_pr__res_high_po W=0.35 L=250 $ second 250k on the x1 side
XRC3 x2 rc2 vss sky130_fd_pr__res_high_po W=0.35 L=250 $ x2 side, matched to XRC1
XRC4 rc2 cm vss sky130_fd_pr__res_high_po W=0.35 L=250 $ second 250k on the x2 side
XCM1 cm x1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 $ keeps M3 a diode for CM at high frequency
XCM2 cm x2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 $ matched to XCM1

* output stage
XM5 oap x1 vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=40 $ 10 x M3
XM6 oan x2 vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=40 $ 10 x M4, matched to XM5
XM7 oap ng vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1 nf=15 $ 15 x MC6
XM8 oan ng vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1 nf=15 $ 15 x MC6, matched to XM7

* Miller compensation
XRZ1 oap z1 vss sky130_fd_pr__res_high_po W=0.69 L=2 $ 1.5k nulling, above 1/gm5
XRZ2 oan z2 vss sky130_fd_pr__res_high_po W=0.69 L=2 $ matched to XRZ1
XCC1 x1 z1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ 0.8 pF: 62 deg at ss, -40 C with low R and C
XCC2 x2 z2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ matched to XCC1

* CMFB sense divider
XRS1 outp cms vss sky130_fd_pr__res_high_po W=0.35 L=160 $ 160k units: cms = (outp+outn)/4
XRS2 outn cms vss sky130_fd_pr__res_high_po W=0.35 L=160 $ outn side, same as XRS1
XRS3 cms csb vss sky130_fd_pr__res_high_po W=0.35 L=160 $ lower leg, same as XRS1
XRS4 cms csb vss sky130_fd_pr__res_high_po W=0.35 L=160 $ same as XRS3
XMSC csb pdb vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 $ opens the divider in pd; Ron about 1% of the 80 k leg
XCS1 cms outp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ compensated divider
XCS2 cms outn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ same as XCS1
XCS3 cms vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ same as XCS1
XCS4 cms vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ same as XCS1

* CMFB amplifier
XMC1 dc1 cms tc tc sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 $ own n-well
XMC2 dc2 vcm tc tc sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 $ matched to XMC1
XMC3 dc1 dc1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 $ diode for XMC1, 1:1 with XMC5
XMC4 dc2 dc2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 $ balances XMC2, as XMC3
XMC5 ng dc1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 $ sense-side current to the M7/M8 diode
XMC6 ng ng vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 $ diode that M7/M8 copy 15 x

* input resistors
XRAP inp rap vss sky130_fd_pr__res_high_po W=0.35 L=79.0 $ 0 dB branch, 80.00k with switch at tt
XSAP rap g2b sp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 $ 434 ohm at tt
XRBP inp rbp vss sky130_fd_pr__res_high_po W=0.35 L=19.14 $ 12 dB branch, 20.10k with switch at tt
XSBP rbp g2i sp vss sky130_fd_pr__nfet_01v8 W=15.92 L=0.15 nf=8 $ 3.98 x SAP
XRAN inn ran vss sky130_fd_pr__res_high_po W=0.35 L=79.0 $ matched to XRAP
XSAN ran g2b sn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 $ matched to XSAP
XRBN inn rbn vss sky130_fd_pr__res_high_po W=0.35 L=19.14 $ matched to XRBP
XSBN rbn g2i sn vss sky130_fd_pr__nfet_01v8 W=15.92 L=0.15 nf=8 $ matched to XSBP

* feedback resistors
XRFP outp rfp vss sky130_fd_pr__res_high_po W=0.35 L=79.0 $ same as XRAP
XSFP rfp pdb sp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 $ on while active, matches XSAP
XRFN outn rfn vss sky130_fd_pr__res_high_po W=0.35 L=79.0 $ matched to XRFP
XSFN rfn pdb sn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 $ matched to XSFP
XCFP sp outp sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1 $ lead, cancels the summing-node pole
XCFN sn outn sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1 $ matched to XCFP

* wiring
Cwire_sp sp vss 15f $ summing node
Cwire_sn sn vss 15f $ same as Cwire_sp
Cwire_x1 x1 vss 5f $ x1 routing estimate
Cwire_x2 x2 vss 5f $ same as Cwire_x1
Cwire_oap oap vss 10f $ output routing estimate
Cwire_oan oan vss 10f $ same as Cwire_oap
.ends
