# reckon-servo

reckon-servo is a duty-cycled receive baseband gain macro for a low-power zero-IF radio, on
SKY130 (sky130A, 1.62 to 1.98 V, -40 to 85 C). It gives 0 to 30 dB of differential gain in
6 dB steps and wakes from power-down to a settled, offset-free output within 4 us. It comes
as one channel, reckon_servo, and as an I/Q pair, reckon_servo_iq: two channels under one
set of controls, sized so that I and Q match in gain, phase and high-pass corner, as an image-
rejecting receiver needs.

A zero-IF mixer leaves tens of millivolts of DC at baseband, and 30 dB of gain turns that into
clipping. The channel removes it with a DC servo: an active-RC integrator senses the second
stage's output and injects current through fixed resistors Rinj into the first stage's
virtual grounds. The servo loop gain is A2 Rf1 / (s Rinj R C), whatever the first stage's code,
so the integrator's input resistor R switches with the second stage's code and the high-pass
corner stays put. R also switches between a 500 kHz acquisition corner, used for the first
3.5 us after each wake, and a 14.5 kHz receive corner. Only R switches, so the integrator keeps
its charge. The technique follows the DC offset cancellation loop with a constant high-pass
pole in "A direct-conversion WLAN transceiver baseband with DC offset compensation and carrier
leakage reduction" (section 2.2).

## Block diagram

```
                     +---- Rf1 20 k ----+                  +---- Rf2 80 k ----+
                     |                  |                  |                  |
 inp/inn --Rin1[g1]--+------ OTA1 ------+-- o1 --Rin2[g2]--+------ OTA2 ------+--+-- outp/outn
 (0.6 V CM,          |                                                            |  (1 pF each)
  100 ohm a side)    +-- Rinj 40 k --<-- srvp/srvn --<-- rs_servo --<-- senp/senn --+
                                        OTA3, C 10 pF a side, R switched by acq and g2

 inp/inn -- 2 x 100 k sense, 50 k to vss --> vcm (0.3 V, the reference of every CMFB)
 iref --> rs_bias --> ib1 ib2 ib3
 clk en gain[2:0] acq_cycles[7:0] --> rs_seq --> pd acq g1[3:0] g2 ready
```

| block | file | what it is |
|---|---|---|
| rs_bias | xschem/rs_bias.sch | mirror of the 10 uA reference into three 10 uA sinks, off in pd |
| rs_stage1 | xschem/rs_stage1.sch, layout/rs_stage1.tcl, simulated through layout/merge_fingers.tcl | OTA1, Rin1 array (0, 6, 12, 18 dB), Rf1, Rinj, vcm sense |
| rs_stage2 | xschem/rs_stage2.sch | OTA2, Rin2 (0 or 12 dB), Rf2 |
| rs_servo | xschem/rs_servo.sch | OTA3, switched R string, C, reset of C in pd |
| reckon_servo | spice/reckon_servo.spice | the analog top level with its wire loads |
| reckon_servo_iq | spice/reckon_servo_iq.spice | the I and Q channels, one set of controls, a reference pin each |
| rs_seq | rtl/rs_seq.sv | wake-up sequencer, co-simulated in ngspice through d_cosim and Icarus |
| rs_model | model/rs_model.sv | timed real-number model of the channel, with parameters from block simulations |

Each OTA is a fully differential two-stage Miller amplifier with a PMOS input pair at
L = 0.15 um in its own n-well, cascoded by PMOS devices whose gates sit on vcm, and an
RC-sensed CMFB that compares a quarter of the output sum with vcm (0.3 V) and drives the
output stage's PMOS loads. Outputs that rise above the common mode therefore turn those loads
off, which is what keeps an amplifier whose outputs start at vdd from latching there.

The leaf schematics in xschem/ are drawn in xschem, with the reason for each size written
beside the device, and `make` netlists them. rs_stage1 is also drawn in Magic by
layout/rs_stage1.tcl, and every bench simulates its extracted netlist with each group of
parallel fingers written once (`make merged`). Magic writes every finger as a device of its
own, and the kit builds each one from its own model bins, so the 536 fingers of stage 1 cost
more to set up than the circuit costs to solve. layout/merge_fingers.tcl writes each group as
m copies of the finger with the kit's mult set to the same count, which keeps the finger's
width for the kit's bins and its corner equations, gives the group one mismatch draw over
its whole area, and sums the junctions by net. The configurations sign off on that netlist
through their extracted key, and `make merge-compare` shows it against Magic's own (the same
to six digits at three corners, doc/records.md). doc/datasheet.md is the
datasheet, doc/records.md holds the model and its long records, doc/design_review.rst the
review of the plan and doc/failures.md the failures met while building it.

## Results

The last whole sign-off of the channel, `signoff run signoff/reckon_servo.toml` at commit
1cabc44 (2026-12-21), ended SIGNOFF PASS: every row of the specification and every row of the
project's own is met at every corner, and the three planted faults are caught. Stage 1 is
simulated from its extracted layout (Magic, wiring capacitance, parallel fingers merged) in
every bench, and rs_bias, rs_stage2 and rs_servo from their schematics, with junction areas
and the estimated wire loads of spice/reckon_servo.spice, so signoff's table reports the
analog rows as met on the schematic. The corners are tt, ss_cold and ff_hot of the
specification, and two crossings of the ranges kept as corners: ss_cold_lowrc (ss, 1.62 V,
-40 C, low R and C), where both stages first missed their margin, and ff_hot_highrc (ff,
1.98 V, 85 C, high R and C), which holds the low end of the receive corner and of the
bandwidth (doc/crossings.md). doc/datasheet.md gives every figure of that run with its
minimum, typical and maximum, and the thinnest are below:

| row | limit | worst | where |
|---|---|---|---|
| gain | -0.5 to 0.5 dB | -0.205 dB | ff_hot |
| bandwidth | >= 2.5 MHz | 2.72 MHz | ff_hot_highrc |
| hp_corner | 10 to 22 kHz | 10.47 and 21.09 kHz | ff_hot_highrc, ss_cold_lowrc |
| wake | <= 4 us | 2.74 us | ff_hot_highrc |
| wake_after_pd (own), after one clock, 0.5 us and 2 us of power-down | <= 4 us | 2.74 us | ff_hot_highrc, 2 us |
| offset | -20 to 20 mV | 9.43 mV | ff_hot |
| i_active | <= 1.5 mA (tt) | 1.002 mA | tt |
| i_powerdown | <= 2 uA (85 C) | 0.278 uA | ff_hot_highrc |
| pm_stage1 | >= 55 deg | 60.6 deg | ss_cold_lowrc |
| pm_stage2 | >= 55 deg | 61.1 deg | ss_cold_lowrc |
| pm_integrator | >= 45 deg | 62.1 deg | ss_cold_lowrc |
| function | -0.5 to 0.5 dB | -0.234 dB | ff_hot |
| model_wake | -10 to 10 % | -3.31 % | ss_cold_lowrc |
| seq_bench | 0 failures | 0 of 39794 checks | Icarus |
| seq_reset | 0 unknown outputs | 0 | Icarus |
| flow_hold_fast | >= 0 ns | 0.140 ns | routed, ff_n40C_1v95 |
| noise (stretch) | <= 25 nV/rtHz | 24.2 nV/rtHz | ff_hot_highrc |

The wake is slower than before the resize for matching (1.16 to 1.88 us at four corners),
because the larger mirror gates of rs_bias and stage 1 take longer to charge from the 10 uA
reference. The offset's 30 samples are other draws than in earlier runs (5.90 mV at
2324f31), because every instance added to the netlist shifts the draws of those after it.
The pair's rows are in the section on the I/Q pair below.

A wake after a short power-down takes no longer than one after a long power-down, to within
a nanosecond at ff_hot_highrc. In
power-down each OTA pulls the gates of its output devices to vss, so they keep no charge from
the receive run that came before. The bench rewake runs the channel in receive, takes en low
for one clock, 0.5 us or 2 us and wakes it again (rows wake_after_pd_clock, _500ns and _2us),
and reads 0.97 to 2.74 us over the corners. `make rewake-sweep` gave 1.58 to 2.74 us after
0.2, 1 and 5 us of power-down (doc/records.md).

The power-down figure is the whole macro with rs_seq beside it as the kit's standard cells at
transistor level, clock running and en low, at 85 C. The kit's cell netlists leak far less in
ngspice than the kit's Liberty says, so the datasheet also gives the Liberty's figure for the
routed logic (1.49 uA at ff_100C_1v95), which still meets the row.

rs_stage1's own configuration, `signoff run signoff/rs_stage1.toml`, ended SIGNOFF PASS at the
same commit: zero DRC errors, an LVS match in netgen, the extraction, and stage1_gain on the
extracted and merged cell at the three corners (-0.224 dB worst), with the planted layout
fault caught. The redrawn cell is 232 x 300 um. The pair's configuration is in the section on
the pair.

![rs_stage1 layout](doc/img/rs_stage1_layout.png)

## The model

model/rs_model.sv models the channel in SystemVerilog with real numbers: each stage a gain
and a pole per code with slew and limiting, the servo integrator with its R C per mode and
stage-2 code, the start-up after pd falls and the switch step at the change to receive. The
model bench simulates the leaves at the corner, writes the parameters, runs the model under
rs_seq in Icarus and a transistor wake of the same corner, and prints the model's error on
the wake-up time: 0.14 % at tt and -0.15 to 1.74 % over the corners. `make model bursts
sweeps` runs the model's long records (1 ms receive bursts and gain sweeps at three
corners), which doc/records.md keeps, misses too.

## The sequencer

rs_seq is checked by its own testbench with the model attached (tb/rs_seq_tb.sv: every wake,
gain change, clamp, short en pulse and stopped clock, 39794 checks), by a reset test that
counts unknown outputs with the clock running and stopped (tb/rs_seq_reset.sv), and by the
kit's stock OpenROAD flow for sky130hd (flow/flow.tcl), which routes it with no violation
and times it alone at the slow and fast corners with a 5 % derate. A planted logic fault
(tests/faults/gain_clamp_after_compare.patch) is caught by the testbench.

## The I/Q pair

spice/reckon_servo_iq.spice places two channels, I and Q, under one set of control pins, so
one rs_seq wakes both, holds both in acquisition and changes both codes together. Each channel
keeps its own bias, vcm sense and servo and takes its own 10 uA reference (iref_i, iref_q).
What the pair adds is matching, and the channel is sized for it from the kit's own mismatch
models. Every gain-setting resistor has a sigma of 0.15 % or less with its head counted:
stage 1's Rin1 and Rf1 are 2.85 um poly in series and parallel segments, stage 2's are two
1.41 um segments each. rs_bias's two mirrors run in strong inversion, and stage 1's and stage
2's tail mirrors are at L = 2 and 1.5 um with more area, because their tails must stay in
weak inversion for 0.15 V of Vsd at ss_cold. The servo's g2-low receive tap is switched by a
4 um device, since a minimum-width one spread the receive corner by 25 % at ss_cold. The
pair's benches feed vdd and vss through a package model that both channels share
(benches/include/package.spice: a 2 mm bond wire to each pad, 200 pF of decoupling).

The pair's configuration is signoff/reckon_servo_iq.toml, with rows of the project's own, and
CI signs it off with the channel's. The figures below come from `signoff run
signoff/reckon_servo_iq.toml` at commit 1cabc44 (2026-12-21), but for iq_wake, which comes
from `signoff sim signoff/reckon_servo_iq.toml iq_wake` at commit 45ae2e6, once its transient
tolerance had been changed (below). Stage 1 is extracted and merged and the other leaves come
from their schematics. Each matching figure is the worst of mean plus and minus three sigma
over 30 fixed-seed samples and over the codes (and frequencies) of its rows.

| row | limit | tt | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|
| iq_gain, I less Q gain at 200 kHz, codes 0 to 5 | ±0.1 dB | -0.064 | -0.098 at code 1 | -0.064 |
| iq_phase, codes 0 and 5, 50 kHz and 200 kHz | ±1 deg | 0.15 | 0.49 | 0.19 |
| iq_phase, codes 0 and 5, 1 MHz | ±1 deg | 0.71 | 0.60 | 0.89 |
| iq_corner, (fc I less fc Q) / fc, codes 0 to 5 | ±2 % | -0.95 | 2.56 at code 0, missed | -0.90 |
| iq_symmetry, I less Q gain without mismatch, codes 0 to 5 | ±0.02 dB | 2e-12 | 3e-12 | 1e-12 |
| iq_wake, both outputs within 20 mV, 30 dB, +30 / -30 mV | <= 4 us | 2.12 | 1.74 | 2.74 |
| iq_active, receive, 30 dB | <= 3.0 mA (tt) | 2.00 | | |
| iq_powerdown, 85 C, with rs_seq as cells | <= 2 uA | 0.141 | 0.100 | 0.278 |

iq_symmetry also holds at ss_cold and ff_hot (under 3e-12 dB in the same run), and iq_wake
reads 2.44 us at ss_cold and 1.86 us at ff_hot (the iq_wake run above). At ss_cold_lowrc
iq_corner misses at code 0, +2.56 % at mean plus three sigma and -2.49 % at mean less three
sigma, and the row stands in signoff/pending after the second attempt. The power-down
pull-downs added six instances a channel, and each added instance shifts the mismatch draws
of those after it, so these 30 samples are other draws than the earlier runs', and the misses
moved with them: before, iq_gain missed at codes 0 and 4 (-0.101 and -0.103 dB) and
iq_corner at codes 0 and 1 (-2.93 and -2.21 %), and with the unmerged stage 1 iq_gain missed
at codes 0 and 1 through one sample whose stage 1 common mode sat 104 mV apart in I and Q. The
design review (row 26) puts the cause in the common-mode loops' spread over mismatch at the
cold, slow corner, and the common-mode redesign takes it up. The phase at 2 MHz is printed and
judged by no row. Crosstalk from I to Q through the package and the shared controls, in small
signal with I alone driven at 30 dB, is -198.6 dBc with the nominal package and -186.5 dBc
with its wires four times as long (iq_supply at tt in the same run). Without mismatch the pair
is symmetric, so this is the floor that its layout will raise.

The pair's wake runs with a transient tolerance of trtol 6. With SPICE's own 7, the run at
1cabc44 stopped at tt with a step too small, 2.6 us into receive, once the pull-downs were in.

The planted fault (tests/faults/iq_gain_lines_crossed.patch, Q's g1_1 and g1_2 crossed)
moves I less Q by about 6 dB at codes 1, 2 and 4, which iq_symmetry catches in one run a
corner. `make iq-corners` runs iq_match, iq_wake and iq_pd at ss_cold and ff_hot, which the
rows leave out, and doc/records.md keeps what it printed, with the pair's earlier runs.

## Run times

Each simulation is one thread. `make cpu-tally` measures what every part of `.ci/run` costs,
each bench alone under GNU time with `signoff sim CONFIG BENCH -j 1`, so that it runs at the
corners and samples that its rows name, four benches at a time. The table is its run on
2026-12-21 at commit b032934 on this 8-core machine, which runs CI, with stage 1 merged, and
rewake, which came later, measured the same way alone at commit 45ae2e6 (its five corners at
a time). CPU is user plus system time in seconds.

| bench | corners and samples | runs | CPU a run | CPU |
|---|---|---|---|---|
| model | 5 corners | 5 | 39.8 | 199 |
| pd | 5 corners, 85 C | 5 | 58.8 | 294 |
| func | 5 corners | 5 | 32.5 | 162 |
| flow | none | 1 | 149.3 | 149 |
| offset | tt, ss_cold, ff_hot x 30 samples | 90 | 1.5 | 139 |
| wake | 5 corners | 5 | 25.5 | 128 |
| wake0 | 5 corners | 5 | 24.2 | 121 |
| rewake | 5 corners, three times in power-down | 5 | 201.9 | 1010 |
| loop_servo | 5 corners | 5 | 11.5 | 57 |
| hd3 | 5 corners | 5 | 7.6 | 38 |
| range | 5 corners | 5 | 7.6 | 38 |
| loop_s2 | 5 corners | 5 | 5.8 | 29 |
| loop_s1 | 5 corners | 5 | 5.3 | 27 |
| latch0 | 5 corners | 5 | 5.3 | 26 |
| hp | 5 corners | 5 | 4.5 | 22 |
| gain | 5 corners | 5 | 4.1 | 20 |
| noise | 5 corners | 5 | 3.3 | 17 |
| bw | 5 corners | 5 | 3.0 | 15 |
| supply | tt | 1 | 9.9 | 10 |
| seq_tb | none | 1 | 9.3 | 9 |
| seq_reset | none | 1 | 1.7 | 2 |
| iq_match | tt, ss_cold_lowrc, ff_hot_highrc x 30 samples | 90 | 8.9 | 803 |
| iq_pd | tt, ss_cold_lowrc, ff_hot_highrc, 85 C | 3 | 137.3 | 412 |
| iq_wake | tt, ss_cold_lowrc, ff_hot_highrc | 3 | 87.8 | 263 |
| iq_symmetry | 5 corners | 5 | 7.6 | 38 |
| iq_supply | tt | 1 | 30.2 | 30 |
| rs_stage1, whole (DRC, LVS, extraction, stage1_gain at 3 corners, its fault) | | | | 59 |
| four planted faults of the two models configurations, counted from their benches' lines (gain, hp, seq_tb, iq_symmetry) and 10 s of rebuilt netlists | | | | 100 |
| make all, from clean | | | | 29 |
| make test | | | | 45 |
| sum | | | | 4293 |

That is 71.6 CPU-minutes: 41.9 for the channel's benches, 25.8 for the pair's, and the
rest for the layout checks, the faults, the build and the tests. One run at one corner keeps
to the project's budgets: the pair's circuit expands in 1.3 s (doc/records.md), a wake or wake0
takes 24 to 26 s, func 33 s and iq_wake 88 s, an iq_match sample 8.9 s, and no AC bench more
than 12 s a run. A rewake run holds three transients of 14 to 16 us and their operating
point, about 67 s each. The pd benches (59 s and 137 s a run) simulate rs_seq as the kit's cells,
and the flow bench (149 s) routes rs_seq.

`.ci/run` prints the CPU after each step with the shell's `times`. Two of its runs on a clean
clone (empty HOME, a read-only copy of shared/ beside it), in CPU-minutes as `time` printed
them:

| step of .ci/run | 2324f31 | 3623bd8, with rewake | the tally's figure |
|---|---|---|---|
| install and build | 0.5 | 0.8 | 0.5 |
| signoff/reckon_servo.toml | 20.6 | 65.7 | 42.7 with its three faults |
| signoff/reckon_servo_iq.toml | 22.5 | 45.2 | 26.4 with its fault |
| signoff/rs_stage1.toml | 0.9 | 1.4 | 1.0 |
| make test | 0.7 | 1.3 | 0.8 |
| whole | 45.2 | 114.5 | 71.6 |
| wall time on 8 cores | 9 min 24 s | 19 min 46 s | |

The run at 2324f31 had one other single-thread simulation beside it for most of its time,
and the run at 3623bd8 a build and two single-thread simulations for part of it. On the day
of the second run the machine was slower than when the tally was made. wake0 at its five
corners, measured as the tally measures it with nothing else running, took 224 CPU-seconds
at 3623bd8 and 220 at fd83afa, before the power-down pull-downs, against the tally's 121. So
the pull-downs cost no CPU that these runs resolve, and the rise beyond rewake's share is
the machine's. The whole still keeps under the 150 CPU-minutes that CI allows. Run at ef4fbc0, which changed only documents, with nothing else on the machine,
`.ci/run` took 9 min 13 s and 46.9 CPU-minutes with the same verdicts as at 2324f31. Before
the merge, `.ci/run` at bd8044e took 176.9 CPU-minutes for the channel alone, and an iq_match
sample about 87 s.

## Running it

A fresh clone needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD-flow-scripts (`$FLOW_HOME`), Tcl, Python 3 with NumPy and pytest, the sky130A kit
in `$PDK_ROOT`, and the sign-off command `signoff`. `make plots` also needs Matplotlib. The
main job, the whole channel woken by rs_seq at 30 dB with a 30 mV input offset and a 500 kHz
tone at the typical corner:

    make all && signoff sim signoff/reckon_servo.toml func --corner tt

The project's tests (the known-answer tests of the measurements that the project writes),
which CI runs after the sign-off:

    make test

The datasheet's curves come from the last whole sign-off run in build/signoff:

    make plots

The records that CI does not make, each kept in doc/records.md or doc/crossings.md:
`make iq-corners` (the pair at ss_cold and ff_hot), `make rewake-sweep` (the wake after other
times in power-down), `make merge-compare` (stage 1 merged against Magic's extraction), `make
crossings`, `make model bursts sweeps`, and `make cpu-tally` (the run-time table below, which
also needs GNU time).

## Sign-off

`signoff` is the tool that the project's sign-off needs: `signoff run signoff/reckon_servo.toml`
builds nothing, simulates every bench at the corners (and 30 fixed-seed mismatch samples for
the offset), runs the model, the sequencer's benches and its flow, plants the faults in
tests/faults/ and judges every row. `signoff run signoff/rs_stage1.toml` checks the drawn
stage 1 (DRC, LVS, extraction) and its own gain row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending with its reason; CI prints that list. `.ci/run` installs what the project
uses, builds everything, runs `signoff run` on each configuration in signoff/, prints
signoff/pending and then runs `make test`. `signoff run signoff/reckon_servo_iq.toml` (or
`make iq`) signs off the pair, its matching rows with 30 samples at three corners, its wake
and power-down at the same three and its planted fault. Every configuration simulates stage
1 from build/merged/rs_stage1.spice, and `-D merged=` on `signoff sim` or `signoff run` puts
Magic's extraction as it is in its place.
