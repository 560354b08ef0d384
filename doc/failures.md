# Design failures

Each failure met while building the channel, with its cause and its fix. The figures come
from the blocks' own design benches on the schematic, run outside CI and not kept in the
project, unless a section names a bench of benches/ or a test.

## rs_seq counted acquisition twice as fast under d_cosim

The wake bench read ready after 28 clocks where 56 were programmed. The clock reached Icarus
through an adc_bridge with in_low = 0.3 vdd and in_high = 0.7 vdd, which hands the logic an
unknown level while the edge crosses the band. Verilog counts both 0 to x and x to 1 as a
rising edge, so every flip-flop clocked twice per cycle. The bridges now switch at vdd/2
(in_low = in_high), so the logic never sees an unknown level.

## An operating point before the transient stopped the co-simulation

The wake bench first ran `op` in receive mode for the final value and then the transient.
Icarus refuses to run a second analysis in the same process ("This VVP simulation has
already run and can not be reused"), so the transient gave nothing. The bench now runs one
transient that starts with static receive-mode controls, so its initial operating point is
the final value, and hands the controls to rs_seq, still in power-down, 10 ns later. That
took a second channel, held in receive beside the one that wakes, which doubled the run
time; benches/wake_bench.tcl now runs the operating point as an ngspice run of its own
before the transient's.

## Loaded DC gain near 40 dB in every OTA

The first cuts of all three OTAs gave 38 to 47 dB of loaded DC gain, against the 62 to 66 dB
that the gain budget needs, and stage 1 alone then took -0.13 to -0.95 dB off the gain at
200 kHz. A one-device run of pfet_01v8 at L = 0.15 shows the drain current rising about 2 %
per 10 mV of Vsd (drain-induced barrier lowering), so the input pair's gm/gds is only 5 to 11
whatever its bias, and L cannot grow because of the headroom at ss_cold. Each pair device now
has a PMOS cascode at L = 0.18 whose gate sits on vcm (0.3 V), which holds the pair's Vsd at
0.17 to 0.3 V at every corner. A cascode at L = 0.25 pushed the pair into triode at ff_hot.

## Common-mode loop peaking through the load's resistive sense

The first-stage NMOS loads take their gate from the midpoint of two 250 k to 400 k resistors.
Above a few megahertz the gate capacitance cuts that path, the load stops acting as a diode
for the common mode, and the Miller capacitors couple the output common mode back into x1/x2:
a notch near 8 to 10 MHz and 46 to 50 degrees of common-mode margin. A small MIM across each
half of the midpoint resistor keeps the load a diode at high frequency (margin 89 to 115
degrees).

## Differential margin lost at the summing node

Stage 2's differential margin at its 0 dB code was 50 degrees, from the pole of the 40 k
feedback network with about 150 fF at the summing node. A 6 x 6 um lead MIM across each Rf
restores it. A 7 x 7 um one cut the 12 dB bandwidth to 6.8 MHz.

## Switch resistance that did not scale with width

Stage 1's input switches were scaled with their branch, but ngspice picks the nfet_01v8 model
bin from the total width, so the 4 um switch and the wider ones used different models and
Ron x W differed by up to 29 % (0.11 dB of ratio error at ss_cold). Every gain switch is now
built from equal 1.8 um fingers in one bin, and the ratio error is at most 0.013 dB. The kit
also rejects an nfet_01v8 of 4/1 with nf = 2 (a negative Dsub in that bin), so the CMFB
mirrors are at L = 0.5.

## Output common mode tens of millivolts low

The output common mode sat 55 to 63 mV below vcm. The CMFB diode and the PMOS loads it drives
had different finger widths, so they sat in different model bins and the mirror ratio was
8.2 instead of 10, and the loop gain of the common mode is only 10 to 14 dB because the
feedback network loads the output. Equal fingers, a 1:1 CMFB mirror and a larger CMFB tail
bring it within about 20 mV.

## Power-down leakage of minimum-length logic

At ff_hot, 85 C, each minimum-length inverter leaks 37 to 57 nA, and a series PMOS switch in
rs_bias's copy branch leaked 141 nA: the leaves drew 0.1 to 0.2 uA each in power-down. Every
buffer and pull device is now at L = 0.35 to 0.5, and rs_bias switches its copy branch at the
gate instead of in series; each leaf now draws under 0.2 nA.

## rs_bias outputs 13 % low at ss_cold

A series PMOS switch in the copy branch had only about 0.8 V of gate drive at 1.62 V and sat
barely on. It was replaced by a pass device on the mirror's gate with a pull-up, so no switch
carries mirror current.

## Servo switch charge at the change to receive

The first servo string had -1.77 fC per side land on the summing node when acquisition ended.
A tap switch that turns on draws nearly all its channel charge from the summing node, because
the string node behind it has a high impedance. The receive tap is now minimum size (its Ron
is 1 % of 530 k) with a full-size dummy, and the acquisition taps have dummies of about 0.72 W:
at most 0.68 fC.

## A loop bench that read positive feedback as a wide margin

The known-answer test of the loop include, with the amplifier's sign swapped, printed 246
degrees of margin: the margin was 180 degrees plus the phase at unity gain, and a loop that
is positive feedback at low frequency starts at +180 degrees. The include now takes the margin
from the other side when the low-frequency phase is above 135 degrees, so such a loop reads
-114 degrees and fails its row.

## An amplifier's DC gain read from the injection run

The loop benches first took a0_db as the amplifier's output over its input in the voltage
injection run. There the injected source, not the amplifier, drives the load, so the ratio is
the unloaded gain (12 dB above the loaded one here). a0_db now comes from a separate run at
1 kHz driven from the channel's input source, with the amplifier driving its own network.

## Stage 1's loads set the noise

The noise stretch row read 29 to 44 nV/rtHz. A per-device .noise run at 1 MHz (tt and
ff_hot, code 5) put 80 to 82 % of the output noise power in stage 1's first-stage NMOS loads,
about half thermal and half 1/f. Their gm was larger than the pair's (0.32 mS against
0.25 mS at tt): at 16.6 uA the loads were in weak inversion while the L = 0.15 pair, limited
by its short channel, reached only 15 S/A. The loads cannot be pushed far into strong
inversion, because x1 would then leave the cascode too little Vsd at ff_hot (0.19 V now), so
the pair's current grew instead. Three attempts, all on the schematic at the three corners:

| attempt | change | noise | pm_stage1 | i_active at tt |
|---|---|---|---|---|
| 1 | tail 108 uA, pair and cascodes W 600, loads 54/2, drivers 162/2, Cc 20.5 um | 17.4 to 25.0 | 47.2 to 53.5 | 0.983 mA |
| 2 | tail 144 uA, pair and cascodes W 800, drivers 126/2, Cc 23.6 um | 16.1 to 22.5 | 45.4 to 53.8 | 1.026 mA |
| 3 | as 2, lead capacitor 15 um (was 10), Cc 29 um | 16.1 to 22.5 | 65.7 to 71.9 | 1.026 mA |

The wide pair adds gate capacitance at the summing node, which cost the margin in attempts 1
and 2. A 20 um lead capacitor over-compensated it (52 to 53 deg); 15 um with a larger Miller
capacitor holds 65.7 deg. Attempt 3 is the circuit, with its compensation retuned once stage
1 was drawn (below).

## Ten microamps from the input pins in power-down

In power-down the macro drew 9.3 uA (tt) to 10.6 uA (ff_hot) from the input source through the
vcm sense and through Rin, Rinj and the reset switches into the three CMFB dividers, though its
own vdd drew well under a nanoamp. The pd bench did not see it, because it measured vdd
alone. An NMOS switch at the foot of the vcm sense and of each divider now opens in
power-down, and the bench adds the current from the input source: 1.0 to 2.0 nA at 85 C on
the schematic (signoff sim pd at the three corners), 1.2 to 2.2 nA with stage 1 extracted.

## The integrator's common mode after a wake at ss_cold

With the dividers open the channel's nodes float in power-down, so the wake runs now start
from the power-down operating point. At ss_cold and 30 dB every OTA swings its output common
mode from rail to rail while its bias comes up: in power-down the first-stage loads' gates
are held at vss, so after the wake the PMOS loads start first (stage 2's outputs near 1.5 V at
1.3 us) and the drivers then pull the outputs down (near 0.1 V at 1.5 us) until the loads'
gates recover through their resistive sense. The servo integrator follows stage 2 through R
and then through its own drivers: both of its outputs fall to ground for about 0.3 us, with
its summing nodes pulled down through C, and its CMFB cannot lift them, because a
differential-pair CMFB can only give its loads twice their nominal current. The integrating
capacitors are left holding a common-mode charge (sump 0.68 V, srvp 0.36 V at 2.4 us) that
bleeds away through R (63 k at 30 dB, so four times slower than at 0 dB) while OTA3's tail has
only 80 mV (figures from wake runs at ss_cold on the schematic, traced outside CI). The output meanwhile sits near 1 V differential, which is the second excursion.
The wake row is met (1.93 us with stage 1 extracted), and the excursion is explained but not
removed. What was tried:

- A 0.8 pF MIM on each half of OTA3's load sense (was 0.2 pF) lets the load gates follow x.
  It cut the 0 dB wake at ss_cold from 1.40 to 0.83 us and is kept; the 30 dB wake did not move.
- Holding the reset of C for about 0.35 us past the fall of pd (a slow inverter on a 1 pF
  MIM) changed nothing, because stage 2's swing lasts until about 1.8 us. Its first cut, with
  a W/L 0.42/20 device, also stopped the power-down operating point converging at ss_cold (a
  singular drain node at the bin edge of L = 20). A hold long enough to cover stage 2 would
  start acquisition about 0.8 us late, which costs more wake time than the excursion does.
  Removed.
- PMOS loads and their CMFB diode twice as wide: no change, because the CMFB's range is set
  by its tail, not by the mirror. Removed.
- OTA3's load sense at half its resistance (2 x 250 k a side): no change to the wake
  (1.98 us), 2.4 to 2.9 dB less loaded gain. Not kept.

## Stage 2's margin at the crossings

Stage 2's differential margin at its 0 dB code was 57.0 deg at ff_hot and 52.3 deg at ss,
-40 C, 1.62 V with low R and C, where the Miller capacitor is smallest and the pair fastest.
A 0.8 pF Miller capacitor (was 0.55 pF) and a 6.5 um lead capacitor (was 6 um) give 62.1 to
73.8 deg over the three corners and the four crossings (signoff sim loop_s2, schematic). Stage 1's new output common mode
(20 mV higher) had cut stage 2's tail to 148 mV at ss_cold, so its pair grew from W 150 to
175, which restores 156 mV.

## rs_stage1 layout: every supply shorted to the substrate

The first layout shorted vdd, vss, ib and a handful of signal nets together. The script took
a generated device's own coordinates as if the instance sat at the origin, but gencell puts
the cell's lower-left corner (its guard ring's centre line for a transistor) at the box, so
every strap and via landed a few microns off its finger. The script now reads where the
instance was placed from its selection box and shifts the parsed shapes by that offset.

## rs_stage1 layout: CMFB divider at half length

LVS found XRS1a to XRS4b at 99.54 um in the layout against 199.08 um in the schematic. Each
200 k unit is two series resistors of 99.54 um, and the script had drawn each unit as two
bars of 49.77 um. Every unit is now four bars.

## rs_stage1 layout: metal3 inside the MIM keep-out

Magic's capm.11 (1.34 um from the capacitor to other metal3) and KLayout's capm.2b_a (1.2 um
from the bottom plate) flagged the bottom plate's own metal3 lead and the top plate's via3.
Both plates now leave on metal4, the bottom plate from the generator's strap, and drop to
metal3 1.5 um outside the plate.

## Stage 1's margin with its layout

With stage 1 extracted, pm_stage1 fell from 65.7 to 58.2 deg at ff_hot and to 54.5 deg at ss,
-40 C, 1.62 V with low R and C (loop_s1, signoff sim). The layout adds about 45 fF at each
summing node and 130 fF at each x node. A 32 um Miller capacitor would have restored it, but
the kit's MIM generator stops at 30 um, and the LVS check then read 900 um2 against the
schematic's 1024. The Miller capacitor is now the largest single MIM (30 um), the Rf1 lead
capacitor 17 um (was 15) and the nulling resistor 1.5 k (L 4, was 2), which moves its zero
below the output pole: 67.6 deg at ff_hot and 64 deg at the crossing, extracted from the first
layout (681 x 182 um, signoff sim loop_s1 and bw), with the bandwidth at 3.5 MHz or more at
the three corners. The compact layout gives 70.2 and 66.8 deg (the README's sign-off run).

## rs_stage1 layout: metal2 notches at the quad's straps

The first common-centroid quad failed met2.2 (Magic) and m2.2 (KLayout) 48 and 16 times. Its
source and drain straps were 0.30 um wide and the via2 pads on them 0.40 um, which leaves a
0.05 um notch at each pad. The straps in the quad are now as wide as the via2 pads.

## rs_stage1 layout: summing nodes shorted to vss under the feedback capacitors

With the feedback capacitors moved over Rinj, LVS found sp and sn merged into vss. The
capacitors were centred on the last bar placed, a separate dummy, and every dummy took vss
from both ends, so its far-end metal3 lead ran under the bottom plate and joined it. The
dummies of Rinj are now bars of its own array, vss at the near end and joined to each other
by a metal2 jumper at the far end, which LVS merges and drops as a shorted pair. Nothing of
theirs runs on metal3 under the capacitors.

## rs_seq's gain lines a clock or two behind its code

The sequencer's bench (tb/rs_seq_tb.sv, 216 failed checks) found that g1 and g2 were
registered from the code register, so they moved a clock after the code and after acq had
risen, and acquisition at a new code lasted 55 of 56 programmed clocks. A code changed during
power-down was loaded only at the second edge after pd fell, so the wake spent two clocks at
the old code. With 1 cycle programmed, a code changed during power-down, or in the first four
clocks after en, reached the switches after ready had risen, with no acquisition at the new
gain at all. Part of that came from the three edges after a wake in which a taken change did
not restart acquisition, although only the first of them could still see a stale
synchroniser value. The lines are now decoded from the next code, so they move on the edge
that loads it, and a wake loads the synchronised code as pd falls, which leaves no stale value
to skip. ready still comes 56 clocks after pd falls.

## Every output unknown in the sequencer's benches

The first runs of both Icarus benches read every output as unknown, and the reset test's
known-answer case counted 231 unknown bits where 105 were expected. Icarus 13 returns 1 from $isunknown of a
concatenation, and misreads a bit select or $countones of an array element when the indices
are variables. The benches now copy such values into a plain variable before a system
function looks at them.

## The clock gate's charge per cycle moved with the time step

With rs_seq on the kit's cells in the pd bench, the energy that the clock gate
(sky130_fd_sc_hd__dlclkp_1) takes from its supply at each 16 MHz cycle read 12.9 to 20.9 fJ
at tt, 1.8 V, 85 C, depending only on the largest time step (0.05 to 1 ns) in a one-cell deck
run with ngspice alone. The kit's cell netlists carry no junction areas, so the latch's inner
nodes hold almost no charge, and ngspice's default charge tolerance (1e-14 C) is as large as
what each edge moves. With reltol = 1e-4 and chgtol = 1e-17 the energy is 14.8 fJ at every
step from 0.05 to 10 ns, within 0.2 %, and the pd deck now sets both.

## A pd run with the logic took eight minutes

The first pd deck with the logic ran 2 us with a largest step of 1 ns and took 3.5 min at tt,
and 8.2 min once it had the tolerances above (1.25 us, signoff sim). A 400 ns run with a
0.1 ns print step and no largest step still took 5.4 min, because ngspice then caps its step
at the print step (5,422 points). Building the circuit also takes about 2 min before the first
point, most of it for the 1,464 transistors of the logic (ngspice alone: 16 s for the macro,
56 s for the logic, 127 s for both). The macro sits at its power-down operating point from
t = 0 (its supply and input currents at the first point equal their averages to four digits),
so the deck now releases reset at 40 ns and averages over two whole clock periods from 125 to
250 ns, with a 1 ns print step and a 5 ns largest step. A run then takes 1.4 to 3 min with two
runs side by side.

## The model's loop 14 % slower than the transistors'

The first model took each stage's pole from its -3 dB frequency and read 5.3 % late at tt
(model bench, `signoff sim ... model --corner tt`). Its acquisition loop decayed with 0.255 us
where the transistors' decayed with 0.224 us. Near the loop's own rate, a few hundred
kilohertz, both stages lag more than their -3 dB frequency says (stage 2 at 30 dB shows the
phase of a 5.4 MHz pole and the magnitude of a 6.6 MHz one), and these lags speed up a
decaying exponential through the loop. Each block's pole now comes from its phase lag at
1 MHz, the integrator has its own excess lag, and stage 1 is measured from both inputs of
its summing node so that the receive servo's share drops out. The error fell to 2.0 % at tt.

## The model late at the slow corners after the start-up

With the start-up taken to end when the output reaches half the amplified offset, the model
read 9.3 % late at ss_cold while its integrator started from zero there. Started instead from
the voltage across the integrating capacitors at that instant, it read 2.5 % at ss_cold but
8.8 % at ss_cold_lowrc (tt and ff_hot within 1 %). The power-down-to-active runs show why:
OTA3's common mode is still recovering when the stages come up, so its summing nodes sit up
to 80 mV (ss_cold) and 110 mV (ss_cold_lowrc) apart while the capacitors already integrate.
When the summing nodes meet, the charge on the capacitors appears at srvp/srvn at once
(0.2 V in 75 ns at ss_cold_lowrc), and the transistors' output falls faster than the loop's
time constant. The start-up now ends when the summing nodes are back within 5 mV of each
other, and the model starts there from the transistors' own state, the integrator from the
voltage across its capacitors. The model then reads -0.6 to +0.7 % at the four corners.

## The sequencer missing from a command bench's wake

The model bench's first transistor wake ran without rs_seq: d_cosim's sim_args kept
`$ROOT/build/rs_seq.vvp` as written (ngspice expands $ROOT in an .include line, not in a
model's string parameter), so Icarus found no file and the bridges saw no ports. The bench
now copies every include into its deck with $ROOT spelled out.

## A DC sweep of the input offset that never finished

The first range bench swept the input offset from 0 to 400 mV in 2 mV steps with `dc` at
30 dB and 0 dB. Each point needed ngspice's gmin stepping (its log shows it at every step;
the cause was not traced), and the run was stopped after 11 minutes at tt. The bench now halves the interval from 0 to 300 mV,
one operating point a step, to 2 mV on each side at 30 dB alone (16 points, 86 s at tt in the
sign-off run). Lower codes have larger input resistors, so 30 dB is the narrowest range.

## Stage 2's margin after its resistors grew for matching

Stage 2's resistors were single 0.35 um strips (0.40 to 0.86 % sigma) and were rebuilt as two
segments of 1.41 um poly each (0.10 %). The larger poly adds capacitance at the summing
nodes and spreads each resistor into an RC line, so pm_stage2 fell from 62.1 to 58.4 degrees
at ss_cold_lowrc (loop_s2 on the schematic, signoff sim, 2026-12-21). A larger lead capacitor
across Rf2 buys the margin back but puts a pole in the closed-loop gain at 1/(2 pi Rf2 Cf):
at 8 x 8 um the margin was 66.0 degrees and the bandwidth at 30 dB fell to 2.53 MHz at
ff_hot_highrc, 30 kHz above the specification's floor. At 7 x 7 um the margin is 61.0 degrees
at ss_cold_lowrc and the bandwidth 2.63 MHz at ff_hot_highrc.

## Tail currents that matched to 3 to 5 %

A 30-sample mismatch run of the channel's operating point at tt (2026-12-21, schematic)
gave each OTA's tail a sigma of 4.8 % (stage 1), 3.0 % (stage 2) and 3.6 % (servo), and the
channel's phase at 1 MHz and 30 dB a sigma of 0.55 degrees, so about 2.3 degrees between two
channels at three sigma. Scaling the reference by 1 % moves that phase by 0.17 degrees, and
the breakdown follows gm/Id times the Vth mismatch of each mirror: 2.5 % from rs_bias's PMOS
copy (16/1, common to the three stages), 1.0 % from each NMOS sink (8/4) and 1.3 % from
stage 2's diode and tail (32/1 and 96/1). rs_bias now runs both mirrors in strong inversion
(PMOS 12/6, NMOS 6/8: 0.50 % and 0.46 % sigma) and stage 2's diode and tail are 48/1.5 and
144/1.5 (1.2 %). Stage 2's tail still has to sit in weak inversion for its 0.15 V of Vsd at
ss_cold, so its mirror gains only by area. The wake at ss_cold went from 1.88 to 1.95 us
with the larger gates (wake bench, schematic leaves).

## Via cuts missing from stage 1's GDS

The first redrawn stage 1 failed LVS with the gain switches split into single fingers. The
via1 pads of the switches' source straps were there, but the cuts were not: a strap whose
centre fell half a grid step off gave a 0.255 um via1 area, and Magic writes no cut for a via
smaller than 0.26 um, without a DRC error. The old floorplan had happened to put every strap
on the grid. The script now snaps each pad's centre to the 5 nm grid before it draws the pad.

## Common-mode margin lost with the long tail mirror

With the tail source at L = 3.5 um (W = 760 um) for matching, pm_stage1_cm fell from 74 to
36 degrees at ss_cold_lowrc and to 62 degrees at ss_cold (schematic). The tail's drain
capacitance (overlap and junction, about 0.4 pF) lets the pair pass the summing nodes' common
mode into the first-stage loads at a few megahertz, which fights the CMFB. A run with the
tail's junctions removed gave 41 degrees and one at L = 2 um gave 58, so the capacitance and
not the bias point was at fault. CX1 and CX2 went from 7 x 7 to 10 x 10 um, which keeps the
loads diodes for the common mode to higher frequency: 86 to 110 degrees.

## Tail Vsd under 0.15 V at ss_cold after the mirror grew

With the diode, tail and CMFB tail all moved to L = 3.5 um at their old ratios, the tail's
Vsd read 149.5 mV at ss_cold (153.3 mV before). Cutting the tail's width made it worse, not
better. The cause was the CMFB tail MTC, which at the longer length carried 19 uA instead of
17.7 uA, shifted the CMFB's balance and raised the summing nodes' common mode by about 4 mV.
MTC is now 102/3.5 instead of 112/3.5, and the tail's Vsd is 156.9 mV at ss_cold.

## Tail fingers too far from their n-tap

The first layout of the tail (18 fingers of 42 um) failed DRC rule LU.3: p-diff more than
15 um from an n-tap in the middle of each finger. The tail is now two halves of 24.3 um
fingers (16 and 15 of them) on either side of the common-mode strip's channel, with its
diode beside the upper half, because the input strip had no room for a device that wide.

## Bandwidth at ff_hot_highrc under its aim

The larger Rin1 and Rf1 arrays left the 30 dB bandwidth at 2.66 MHz at ff_hot_highrc on the
schematic, against an aim of 2.75 MHz. The phase-lead capacitors across Rf1 were at 17 x 17 um; at
13 x 13 the bandwidth was 2.90 MHz but pm_stage1 fell to 64.8 degrees at ss_cold_lowrc. They
are now 14 x 14 um: 2.78 MHz at ff_hot_highrc and 61.4 degrees at ss_cold_lowrc, both with
stage 1 extracted.

## The pair's wake took eight and a half minutes

The first iq_wake run (benches/wake_bench.tcl iq) took 8 min 38 s at tt beside other runs: a
21 s operating point and a 487 s transient. Over the first 3 us, against one channel's wake,
the pair has twice the equations (8725 against 4397), so each Newton iteration took 2.2
times the device load time and four times Sparse's factoring, and the package's bond wires
and decoupling (2 nH against 200 pF, ringing near 180 MHz) took 1.4 times the iterations.
Either run also keeps 37 to 46 time points in every 62.5 ns clock period, even in
power-down: after each of the four breakpoints of the clock's pulse ngspice restarts at a
tenth of a step and doubles it back, so the clock sets most of the time points of every
co-simulated run. The pair's decks now use KLU (`.options klu`), which gives the same t_wake
as Sparse to the sample at tt, and the transient SPICE's own trtol of 7 (`xtrtol=7`) in
place of the 1 that ngspice sets beside XSPICE devices, which moves t_wake by +2.5 ns at tt
and -15 ns at ss_cold. A run then took 253 s at tt and 309 s at ss_cold beside other runs,
still over the 4 minutes that a run is given. Two clocks without breakpoints were tried: a
digital oscillator (d_osc) driving rs_seq directly, in the one-channel deck, stopped the
co-simulation ("time reversal ... in Icarus Shim VPI", the analog side rejecting a step that
Icarus had already passed), and a B source drawing the same 1 ns edges cut the pair's
accepted time points threefold at ss_cold (186 s against 272 s for the transient) but moved
ready by 9 ns and t_wake by -6 ns in the one-channel wake, because the bridge then sees each
edge at whatever step crosses it. Neither is in the benches. Source stepping in place of
gmin stepping also found a second operating point for the pair's receive mode, 0.44 V across
each channel's outputs, where gmin stepping finds the 0.24 mV that the one-channel bench
finds, so the final-value run keeps ngspice's default order.
## I/Q matching of the first pair over its rows at tt

The first run of iq_match on the pair (`signoff sim signoff/reckon_servo_iq.toml iq_match
--corner tt`, 30 samples, stage 1 extracted and the other leaves from their schematics)
missed most of the pair's matching rows. As mean plus and minus three sigma:

| figure | codes 0 to 2 | code 3 | codes 4 and 5 | limit |
|---|---|---|---|---|
| I less Q gain at 200 kHz | -0.21 to 0.19 dB | -0.29 to 0.29 dB | -0.34 to 0.38 dB | ±0.1 dB |
| I less Q phase at 1 MHz | -0.97 to 0.91 deg (code 0) | | -3.09 to 2.86 deg (code 5) | ±1 deg |
| I less Q corner | -2.10 to 1.98 % | -2.10 to 1.98 % | -3.08 to 3.17 % | ±2 % |

The phase at 50 and 200 kHz is met (at most 0.63 degree). The gain is set by the
gain-setting resistors, whose heads dominate at their present sizes: stage 2's Rin2 and Rf2
are single 0.35 um strips and Rin1's 18 dB branch is one 1.41 x 9.16 um segment, so the
spread grows with the code. The phase at 1 MHz follows the tails, and the tail probes of the
same run print a sigma of 4.3 to 5.4 % for stage 1's tail (the mirror chain from each
channel's reference, with the tail device's own spread left out), 3.0 % for stage 2's and
3.3 % for the servo's. The corner's extra spread at codes 4 and 5 comes from the servo's
R string taps for g2. Fix: every gain-setting resistor at a sigma of at most 0.15 % with its
heads (about W L >= 180 um2, wide or in parallel segments), and the mirrors that set the
tails (rs_bias's and each stage's diode) sized for the phase at 1 MHz. That resizing is
under way, and the rows stand as written.

## An iq_match sample takes three times its budget

A sample of iq_match was planned at no more than 30 s on one thread. The tt run above took
47 min 55 s for 30 samples with one other simulation beside it (65 to 134 s a sample, 94 s
of CPU on average). Six operating points take nearly all of it: the channel's operating
point never converges by plain Newton iteration and needs gmin stepping every time, about
600 iterations a point for the pair without mismatch and 500 to 1,700 with it (10,416 in
one sample against 3,667 for the same deck without mismatch). KLU in place of Sparse and
skipping the first Newton attempt (`.option klu noopiter`) brought the deck without mismatch
from 173 s to 58 s on the same loaded machine. A larger gmin (1e-9), looser vntol and abstol, gminfactor from 3 to 1000,
source stepping, and ngspice's transient operating point did not shorten it, and node sets
from a converged point gave nothing on the channel's own nodes. No fix yet: every sample
still makes six operating points from scratch, so CI's three corners at 30 samples cost
about 140 CPU-minutes for this bench alone.

## The full-scale crosstalk read the transient's own error

iq_supply first took the crosstalk from its transient: a 0.8 Vpp tone at 200 kHz on I, and
Q's differential output at that frequency over two whole periods. It read -185.2 dBc with the
nominal package and -183.5 dBc with the wires four times as long, and -195.7 dBc once the
same deck ran with KLU: a figure that follows the solver and not the package is the
transient's own error, near 1e-11 V. Without mismatch the pair is symmetric enough that the
coupling at the tone lies below it. The bench now takes the crosstalk in small signal with I
alone driven: -199.0 dBc nominal and -187.0 dBc at four times the package's R and L, which
moves by the 12 dB that a path through the package's impedance predicts. The transient's
figure stays printed as a bound.

## The receive corner's spread at ss_cold with the second stage at 0 dB

`make iq-corners` (iq_match at ss_cold and ff_hot, 30 samples) found the receive corner at
ss_cold spreading far more at codes 0 to 3, where g2 is low, than anywhere else. Over the 60
channels of the ss_cold run it lies between 8.96 and 12.81 kHz (sigma 6.1 %), against 12.65
to 13.06 kHz at codes 4 and 5 and a sigma near 0.5 % at tt and ff_hot at every code. The
distribution has a long low tail, and two channels of 60 fall under the specification's
10 kHz, which the hp bench cannot see because it runs without mismatch. The spread does not
follow the tail currents that the same runs print (correlation under 0.25 with each).

The cause is the tap switch that closes the g2-low receive string (T3P/T3N in rs_servo). Its
source and drain sit at the summing node's 0.6 V, so at ss and -40 C the body effect leaves
it about 0.1 V of overdrive, and at the minimum width of 0.42 um its threshold spread over
mismatch was 0.87 to 1.13 V. A 30-sample run of one channel at ss_cold and code 0
(2026-12-21, schematic) showed its on-resistance from 7.6 to 399 k and the corner from 9.87 to
12.46 kHz. The switch and its charge dummy now have T1's sizes (W 4 and 2.9 um): the same run
gives 0.64 to 1.0 k and 12.45 to 12.64 kHz (sigma 0.29 %).

## The wake a microsecond late with stage 1's long mirror

With stage 1's diode, tail and CMFB tail at L = 3.5 um for matching, the whole sign-off of
2026-12-21 (stage 1 extracted) read the 30 dB wake at 2.14 to 3.19 us and the 0 dB wake at
1.71 to 2.23 us, against 1.16 to 1.88 and 0.75 to 1.03 us before, and the model bench failed
at every corner: its start-up run (1.2 us) ended before the integrator's summing nodes came
within 5 mV. The three gates come to about 3,200 um2, near 30 pF on the ib line, and in a wake
only rs_bias's 10 uA pulls that line down from vdd. At L = 2 um with the same ratios
(diode 32 um, tail 430.2 um, CMFB tail 58.2 um) the gates are a third as large: wake0 reads
1.29 us at tt, the 30 dB wake 2.74 us at ff_hot_highrc, and the model bench agrees within
0.3 % at tt. The tail current's spread from the mirror grows from 0.54 to about 0.9 %, and the
phase between I and Q at 1 MHz and 30 dB still holds with 0.82 degrees at three sigma
(iq_match at tt, 30 samples).

## The model's start-up run too short at the hot corners

After the resize the stages come up later in a wake, and at ff_hot and ff_hot_highrc the model
bench's power-down-to-active run (1.2 us) ended before the output reached half its amplified
offset, or before the integrator's summing nodes came within 5 mV, so the bench stopped with
"the value never reaches". The run now lasts 2.5 us. At ff_hot and ff_hot_highrc the model
then reads -0.06 % and -0.58 % against the transistors (signoff sim, 2026-12-21).

## One pair of 30 off at ss_cold_lowrc after the resize

With every gain-setting resistor at 0.15 % or less and the tail mirrors enlarged, iq_match
met every row at tt and ff_hot_highrc, but at ss_cold_lowrc the gain and corner rows of codes
0 and 1 missed (-0.120 dB and -3.04 % at three sigma at code 0). A single sample makes the
miss: at code 0 it reads -0.118 dB and -3.02 %, and its error falls as stage 1's gain rises
(-0.045 dB at code 2), while the other 29 samples lie within 0.065 dB. An error that scales
with stage 1's noise gain points at stage 1's input side or its loop at the cold, slow corner
rather than at the resistors, whose share is the same at every code. Not yet traced; the rows
stand in signoff/pending.

## Merged fingers that moved the corners' operating point

The first merge wrote each group of parallel fingers as one wide device, W and nf summed, so
that the kit would still bin by the finger's width and draw its mismatch over the whole area.
At tt the channel's operating point stayed the same to six digits, but at ss_cold_lowrc
stage 1's output moved by 1.37 mV and at ff_hot_highrc by 1.74 mV, with stage 2's summing
nodes 1.35 mV off (op_points, merged against Magic's extraction, 2026-12-21). The kit's
corner shift of Vth carries a narrow-width factor, (0.028 x 7 / w + 0.972), in the
instance's own w, so a 10 um finger that became part of an 800 um device lost about 2 % of
its corner shift, and a 1.79 um switch finger about 10 %. The merge now keeps the finger's
w and writes N fingers as m = N copies with the kit's mult = N. ngspice gives the copies one
mismatch draw, and the kit divides it by sqrt(l w mult), so its spread is that of the whole
area, as averaged fingers give. Every operating-point value then agreed to six digits at all
three corners (doc/records.md).

## The sequencer missing from a checkout with capitals

From a clone at /tmp/CheckOut/Reckon the command benches that co-simulate rs_seq (wake, wake0,
iq_wake and model) lost it again. ngspice lowercases a d_cosim model's sim_args, so the path
that model/deck.tcl spelled out there named no file. Icarus printed "Unable to open input
file" and the bridges saw no ports ("mismatched XSPICE/co-simulator input counts: 14/0"). In a
short deck of the sequencer alone, ngspice then stalled after its initial transient solution
instead of exiting. The deck writer now copies each file that a d_cosim model names into the
run's folder and names it there alone (sim_args=["rs_seq.vvp"]), and stops with an error when
the file is missing. A log with either message fails the bench as well. From such a clone
wake0 reads 1.29 us at tt (signoff sim, 2026-12-21), and tests/test_checkout_path.py wakes the
sequencer through the deck writer from a checkout with capitals.

## The range search as a dc sweep, again

A `dc` sweep of vsig over the bisection's own 1.17 mV grid was tried once more, to carry each
point to the next in a few Newton iterations, and it failed as the first range bench did
(above, "A DC sweep of the input offset that never finished"). After the first point's gmin
stepping, Newton did not converge from one point to the next and ngspice fell back to gmin
stepping at every point, even for a step of 1 nV, with itl2 raised to 400, with Sparse or
KLU, with bypass off and with gshunt at 1e-12. From a point converged through node sets,
1 nV steps did converge in 7 iterations each, but 1.17 mV steps with KLU still fell back at
296 of 512 points (218 s at tt). The cause is not traced, and the pivot order that ngspice
keeps from the first gmin step is the suspect. The bisection stays.

## Node sets from the first operating point

Every later operating point of gain, hp, range and iq_match can start from the first one's
solution only through a second deck, because ngspice 45 sets node sets only when it reads a
deck. Written by `wrnodev` into such a deck, the seeded points converged in about 20
iterations in place of 300 to 600, but no bench got faster (doc/records.md, 2026-12-21). The
pair took 7.7 s in two decks against 5.9 s in one. ngspice clamps a set node by clearing its
row against every node of the matrix, once per node and iteration, so gain's 118 seeded
iterations with 589 nodes set spent 0.63 s loading the matrix, where a load takes about
0.4 ms, and the second deck loads and expands the whole circuit again. With the merged
stage 1 that reload costs about as much as the gmin stepping it replaces. The benches stay
plain decks with `.option klu noopiter`.

## OTA3 starved after a short power-down

Every wake bench started from the power-down operating point, the state that an unbounded
sleep leaves. The rewake bench wakes the channel again after it has run in receive, and
before the change it found the output at ss_cold never within 20 mV in the 7.5 us that each
run follows, after one clock, 0.5 us or 2 us of power-down (signoff sim, 2026-12-21). The
other four corners woke in 1.72 to 2.73 us. A deck of the bench that saves more nodes, at
ss_cold with 0.5 us, shows the rest. The output was -173 mV from its final value 6 us after
the second enable edge. In power-down each OTA held its first-stage loads off, but the gates
of its output devices (x1, x2) floated and discharged only through the CMFB sense resistors,
over microseconds. After 0.5 us of power-down OTA3's still held 0.26 and 0.43 V, stage 2's
0.44 and 0.41 V and stage 1's 0.53 and 0.56 V, where a long power-down leaves all of them at
0 V. On the wake OTA3's output devices held srvp and srvn near 10 mV for one to two
microseconds, and when its output common mode came back the 10 pF capacitors carried the
step into the summing nodes, which rose to 1.02 and 1.17 V. That is above what OTA3's PMOS
pair can take at 1.62 V and -40 C, so its tail lost all its Vsd, and with the 2.1 Mohm
receive resistors such a charge bleeds away with R C = 21 us. Reset switches across the
integrating capacitors of W/L 4/0.15 in place of 0.42/1 left the capacitors within 0.6 mV as
the power-down ended and failed in the same way (a deck of the bench, 0.5 us, ss_cold). Each
OTA now pulls x1 and x2 to vss in power-down through an NMOS of W/L 1/0.5, which empties them
within a clock. rewake then reads 0.97 to 2.74 us over the five corners and 1.87 to 2.33 us
at ss_cold, where OTA3's least tail Vsd after the second edge is 108 mV (signoff sim,
2026-12-21).

## The pair's wake stopped with a step too small

With the power-down pull-downs in, the pair's wake at tt stopped 2.6 us into receive with
"Timestep too small" (signoff run of the pair at 1cabc44), while both outputs sat within
0.01 mV of their final values. Decks of the bench with other options, at tt and ss_cold: Gear
integration passed at tt but stopped at ss_cold 21 ns into the run, as rst_n rose; a 5 ns
step limit stopped at ss_cold; rshunt of 1e12 ohm passed both, but moved the wake at ss_cold
by 84 ns, because it pulls down nodes that float in power-down. A transient tolerance of
trtol 6 in place of SPICE's own 7 passed both, with the wake within 7 ns of Gear's at tt, and
passes at all five corners (iq_wake, 1.74 to 2.74 us, signoff sim at 45ae2e6).
