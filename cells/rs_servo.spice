** rs_servo: DC servo integrator (OTA3, switched input resistor, C reset in pd)
.subckt rs_servo vdd vss senp senn oap oan srvp srvn vcm acq g2 pd ib

* Control buffers
XMI1N pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ minimum size
XMI1P pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ L=0.35: a minimum-length PMOS leaks 57 nA/um at ff_hot
XMI2N pdi pdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMI1N
XMI2P pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ same as XMI1P
XMI3N acqb acq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMI1N
XMI3P acqb acq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ same as XMI1P
XMI4N acqi acqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMI1N
XMI4P acqi acqb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ same as XMI1P
XMI5N g2b g2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMI1N
XMI5P g2b g2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ same as XMI1P
XMI6N g2i g2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMI1N
XMI6P g2i g2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ same as XMI1P

* Tap decode
XMD1NA t1 acqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ t1 = acq and not g2
XMD1NB t1 g2i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMD1NA
XMD1PA t1s acqb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1 $ series pair, 2x XMI1P's W
XMD1PB t1 g2i t1s vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1 $ same as XMD1PA
XMD2NA t2 acqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ t2 = acq and g2
XMD2NB t2 g2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMD1NB
XMD2PA t2s acqb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1 $ same as XMD1PA
XMD2PB t2 g2b t2s vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1 $ same as XMD1PB
XMD3NA t3 acqi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ t3 = not acq and not g2
XMD3NB t3 g2i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMD1NB
XMD3PA t3s acqi vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1 $ same as XMD1PA
XMD3PB t3 g2i t3s vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1 $ same as XMD1PB
XMD4N t1b t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMI1N
XMD4P t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ same as XMI1P
XMD5N t2b t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMI1N
XMD5P t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ same as XMI1P
XMD6N t3b t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ same as XMI1N
XMD6P t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 $ same as XMI1P

* Local bias
XMB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 $ diode for the 10 uA sunk at ib
XMB1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=16 $ pair tail 20 uA, wide for its 0.15 V at ss_cold
XMB2 tailc ib vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 $ CMFB tail 10 uA
XMB3 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 $ pd: mirror off

* Input pair
XM1 y1 sump tail tail sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=10 $ 15 um2 for offset, L=0.15 for ss_cold headroom
XM2 y2 sumn tail tail sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=10 $ 15 um2 for offset, L=0.15 for ss_cold headroom
XM1C x1 vcm y1 y1 sky130_fd_pr__pfet_01v8 W=150 L=0.18 nf=15 $ cascode at vcm, raises the first stage's gain
XM2C x2 vcm y2 y2 sky130_fd_pr__pfet_01v8 W=150 L=0.18 nf=15 $ matched to XM1C

* First-stage loads
XM3 x1 mb vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 $ wide, so x1 sits low and leaves the cascode its Vsd at ff_hot
XM4 x2 mb vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 $ matched to XM3
XRM1A x1 rm1 vss sky130_fd_pr__res_high_po W=0.35 L=500 $ 2 x 500k a side, a diode for common mode only
XRM1B rm1 mb vss sky130_fd_pr__res_high_po W=0.35 L=500 $ second 500k on the x1 side
XRM2A x2 rm2 vss sky130_fd_pr__res_high_po W=0.35 L=500 $ x2 side, matched to XRM1A
XRM2B rm2 mb vss sky130_fd_pr__res_high_po W=0.35 L=500 $ second 500k on the x2 side
XCM1 mb x1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ 0.8 pF: the load gates follow x at the wake, and stay a diode for common mode at high frequency
XCM2 mb x2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ matched to XCM1
XMB4 mb pdi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ pd: loads and drivers off

* Output stage
XM5 oan x1 vss vss sky130_fd_pr__nfet_01v8 W=132 L=1 nf=24 $ 6.6x M3, so the CMFB pair balances with the divider's current
XM6 oap x2 vss vss sky130_fd_pr__nfet_01v8 W=132 L=1 nf=24 $ 6.6x M4
XM7 oan cmg vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=1 nf=14 $ 14x MC5
XM8 oap cmg vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=1 nf=14 $ 14x MC5

* Miller compensation
XRZ1 oan z1 vss sky130_fd_pr__res_high_po W=1.41 L=8 $ nulling, about 2k
XCC1 z1 x1 sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1 $ 0.6 pF
XRZ2 oap z2 vss sky130_fd_pr__res_high_po W=1.41 L=8 $ nulling, about 2k
XCC2 z2 x2 sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1 $ 0.6 pF

* CMFB sense divider
XRD1 srvp scm vss sky130_fd_pr__res_high_po W=0.35 L=500 $ 500k units, scm = (srvp + srvn) / 4
XRD2 srvn scm vss sky130_fd_pr__res_high_po W=0.35 L=500 $ srvn side, same as XRD1
XRD3 scm sdb vss sky130_fd_pr__res_high_po W=0.35 L=500 $ lower leg, same as XRD1
XRD4 scm sdb vss sky130_fd_pr__res_high_po W=0.35 L=500 $ same as XRD3
XMSD sdb pdb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ opens the divider in pd; Ron about 1% of the 250 k leg
XCD1 srvp scm sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ 50 fF, compensated divider
XCD2 srvn scm sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ same as XCD1
XCD3 scm vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ same as XCD1
XCD4 scm vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ same as XCD1

* CMFB amplifier
XMC1 dc1 scm tailc tailc sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 $ L 0.15 for ss_cold headroom, as XM1
XMC2 dc2 vcm tailc tailc sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 $ matched to XMC1
XMC3 dc1 dc1 vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 $ diode for XMC1, 1:1 with XMC4
XMC4 cmg dc1 vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 $ 1:1 copy of XMC3, feeds the XMC5 diode
XMC6 dc2 dc2 vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 $ balances the pair's drains
XMC5 cmg cmg vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 $ diode that M7/M8 copy 14x
XMB5 dc1 pdi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ pd
XMB6 cmg pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 $ pd: output PMOS off

* Integrator capacitors
XCIP sump srvp sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 $ 10 pF
XCIN sumn srvn sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 $ 10 pF
XMRN1 sump pdi srvp vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ reset in pd; long and narrow for pA leakage
XMRP1 sump pdb srvp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ p half of the reset, as XMRN1
XMRN2 sumn pdi srvn vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ same as XMRN1
XMRP2 sumn pdb srvn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ same as XMRP1
Cwire_sump sump vss 20f $ capacitor plate routing
Cwire_sumn sumn vss 20f $ capacitor plate routing

* Input string p
XR0P senp n1p vss sky130_fd_pr__res_high_po W=0.35 L=13.84 $ 15.92k less the tap's Ron
XRAP n1p n2p vss sky130_fd_pr__res_high_po W=0.35 L=45.04 $ with XR0P, about 63k to n2p
XRBP1 n2p nbp vss sky130_fd_pr__res_high_po W=0.35 L=230.56 $ half of the step to 530k at n3p
XRBP2 nbp n3p vss sky130_fd_pr__res_high_po W=0.35 L=230.56 $ second half of the step to 530k
XRCP1 n3p nc1p vss sky130_fd_pr__res_high_po W=0.35 L=394.4 $ one of four: whole string when no tap is on
XRCP2 nc1p nc2p vss sky130_fd_pr__res_high_po W=0.35 L=394.4 $ same as XRCP1
XRCP3 nc2p nc3p vss sky130_fd_pr__res_high_po W=0.35 L=394.4 $ same as XRCP1
XRCP4 nc3p sump vss sky130_fd_pr__res_high_po W=0.35 L=394.4 $ same as XRCP1
XT1P n1p t1 sump vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ taps to the summing node, one closed at a time
XT2P n2p t2 sump vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ Ron 2% of 63k
XT3P n3p t3 sump vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ Ron 1% of 530k
XU1P sump t1b sump vss sky130_fd_pr__nfet_01v8 W=2.9 L=0.15 nf=1 $ dummy: a tap turning off puts about 70% of its charge here
XU2P sump t2b sump vss sky130_fd_pr__nfet_01v8 W=0.72 L=0.15 nf=1 $ dummy, 0.72 x XT2P, like XU1P
XU3P sump t3b sump vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ full size: t3 turning on draws its charge from here

* Input string n
XR0N senn n1n vss sky130_fd_pr__res_high_po W=0.35 L=13.84 $ 15.92k less the tap's Ron
XRAN n1n n2n vss sky130_fd_pr__res_high_po W=0.35 L=45.04 $ matched to XRAP
XRBN1 n2n nbn vss sky130_fd_pr__res_high_po W=0.35 L=230.56 $ matched to XRBP1
XRBN2 nbn n3n vss sky130_fd_pr__res_high_po W=0.35 L=230.56 $ matched to XRBP2
XRCN1 n3n nc1n vss sky130_fd_pr__res_high_po W=0.35 L=394.4 $ matched to XRCP1
XRCN2 nc1n nc2n vss sky130_fd_pr__res_high_po W=0.35 L=394.4 $ matched to XRCP1
XRCN3 nc2n nc3n vss sky130_fd_pr__res_high_po W=0.35 L=394.4 $ matched to XRCP1
XRCN4 nc3n sumn vss sky130_fd_pr__res_high_po W=0.35 L=394.4 $ matched to XRCP1
XT1N n1n t1 sumn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 $ matched to XT1P
XT2N n2n t2 sumn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ matched to XT2P
XT3N n3n t3 sumn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ matched to XT3P
XU1N sumn t1b sumn vss sky130_fd_pr__nfet_01v8 W=2.9 L=0.15 nf=1 $ matched to XU1P
XU2N sumn t2b sumn vss sky130_fd_pr__nfet_01v8 W=0.72 L=0.15 nf=1 $ matched to XU2P
XU3N sumn t3b sumn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ matched to XU3P
.ends
