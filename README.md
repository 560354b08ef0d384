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
| rs_stage1 | xschem/rs_stage1.sch, layout/rs_stage1.tcl | OTA1, Rin1 array (0, 6, 12, 18 dB), Rf1, Rinj, vcm sense |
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
layout/rs_stage1.tcl, and every bench simulates its extracted netlist. doc/datasheet.md is the
datasheet, doc/records.md holds the model and its long records, doc/design_review.rst the
review of the plan and doc/failures.md the failures met while building it.

## Results

The last whole sign-off of the channel, `signoff run signoff/reckon_servo.toml` inside `.ci/run`
on a clean clone at commit 0f4023d (2026-12-21), ended SIGNOFF PASS: every row of the
specification and every row of the project's own is met at every corner, and the three
planted faults are caught. Stage 1 is simulated from its extracted layout (Magic, wiring
capacitance) in every bench, and rs_bias, rs_stage2 and rs_servo from their schematics, with
junction areas and the estimated wire loads of spice/reckon_servo.spice. The corners are tt,
ss_cold and ff_hot of the specification, and two crossings of the ranges kept as corners:
ss_cold_lowrc (ss, 1.62 V, -40 C, low R and C), where both stages first missed their margin,
and ff_hot_highrc (ff, 1.98 V, 85 C, high R and C), which holds the low end of the receive
corner and of the bandwidth (doc/crossings.md). doc/datasheet.md gives every figure of that
run with its minimum, typical and maximum. The thinnest are these:

| row | limit | worst | where |
|---|---|---|---|
| gain | -0.5 to 0.5 dB | -0.205 dB | ff_hot |
| bandwidth | >= 2.5 MHz | 2.72 MHz | ff_hot_highrc |
| hp_corner | 10 to 22 kHz | 10.47 and 21.09 kHz | ff_hot_highrc, ss_cold_lowrc |
| wake | <= 4 us | 2.74 us | ff_hot_highrc |
| offset | -20 to 20 mV | 6.33 mV | ff_hot |
| i_active | <= 1.5 mA (tt) | 1.002 mA | tt |
| i_powerdown | <= 2 uA (85 C) | 0.278 uA | ff_hot_highrc |
| pm_stage1 | >= 55 deg | 60.7 deg | ss_cold_lowrc |
| pm_stage2 | >= 55 deg | 61.1 deg | ss_cold_lowrc |
| pm_integrator | >= 45 deg | 62.2 deg | ss_cold_lowrc |
| function | -0.5 to 0.5 dB | -0.234 dB | ff_hot |
| model_wake | -10 to 10 % | -3.20 % | ss_cold_lowrc |
| seq_bench | 0 failures | 0 of 39794 checks | Icarus |
| seq_reset | 0 unknown outputs | 0 | Icarus |
| flow_hold_fast | >= 0 ns | 0.140 ns | routed, ff_n40C_1v95 |
| noise (stretch) | <= 25 nV/rtHz | 24.2 nV/rtHz | ff_hot_highrc |

The wake is slower than before the resize for matching (1.16 to 1.88 us at four corners),
because the larger mirror gates of rs_bias and stage 1 take longer to charge from the 10 uA
reference. The pair's rows are in the section on the I/Q pair below.

The power-down figure is the whole macro with rs_seq beside it as the kit's standard cells at
transistor level, clock running and en low, at 85 C. The kit's cell netlists leak far less in
ngspice than the kit's Liberty says, so the datasheet also gives the Liberty's figure for the
routed logic (1.49 uA at ff_100C_1v95), which still meets the row.

rs_stage1's own configuration, `signoff run signoff/rs_stage1.toml`, ended SIGNOFF PASS in the
same run: zero DRC errors, an LVS match in netgen, the extraction, and stage1_gain on the
extracted cell at the three corners (-0.224 dB worst), with the planted layout fault caught.
The redrawn cell is 226 x 298 um.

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

The pair's configuration is iq/reckon_servo_iq.toml, with rows of the project's own. It runs
by `make iq`, outside CI: an iq_match sample takes about 87 s of CPU, because each of its six
operating points needs gmin stepping, and the matching rows at three corners with their fault
would add some 260 CPU-minutes to CI's budget of 150 (signoff/pending). The figures below come
from `signoff sim iq/reckon_servo_iq.toml` on 2026-12-21 at commits 91b24a0 (iq_match at tt)
and fe552e1 (the rest), whose circuits are the same, with stage 1 extracted and the other
leaves from their schematics. Each matching figure is the worst of mean plus and minus three
sigma over 30 fixed-seed samples and over the codes (and frequencies) of its rows.

| row | limit | tt | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|
| iq_gain, I less Q gain at 200 kHz, codes 0 to 5 | ±0.1 dB | ±0.062 | -0.120 at code 0, missed | ±0.063 |
| iq_phase, codes 0 and 5, 50 kHz and 200 kHz | ±1 deg | ±0.17 | ±0.59 | ±0.21 |
| iq_phase, codes 0 and 5, 1 MHz | ±1 deg | ±0.82 | ±0.74 | ±0.98 |
| iq_corner, (fc I less fc Q) / fc, codes 0 to 5 | ±2 % | ±0.91 | -3.04 at code 0, missed | ±0.82 |
| iq_wake, both outputs within 20 mV, 30 dB, +30 / -30 mV | <= 4 us | 2.12 | not run | not run |
| iq_active, receive, 30 dB | <= 3.0 mA (tt) | 2.00 | | |
| iq_powerdown, 85 C, with rs_seq as cells | <= 2 uA | 0.142 | not run | not run |

At ss_cold_lowrc iq_gain and iq_corner miss at codes 0 and 1 (-0.120 and -0.109 dB, -3.04
and -2.27 %). One sample of the 30 carries it: it reads -0.118 dB and -3.02 % at code 0, with
an error that shrinks as stage 1's gain rises, while the other 29 lie within 0.065 dB. Its
cause is not yet traced, and the four rows stand in signoff/pending after this second
attempt. The phase at 2 MHz is printed and judged by no row: its sigma is 0.48 degrees at code 5 at tt
(1.45 degrees at three sigma). Crosstalk from I to Q through the package and the shared
controls, in small signal with I alone driven at 30 dB, is -198.3 dBc with the nominal package
and -186.2 dBc with its wires four times as long (iq_supply at tt). Without mismatch the pair is
symmetric, so this is the floor that its layout will raise. The other corners of the pair,
and its planted fault (tests/faults/iq_gain_lines_crossed.patch, Q's g1_1 and g1_2 crossed,
which moves I less Q by 6 dB at codes 1, 2 and 4 without mismatch), have not been run by
signoff on this design. doc/records.md keeps the pair's runs, those before the resize too.

## Run times

Each simulation is one thread. In the sign-off run of the results above (8 cores, the run
folders' file times, with three other simulations beside it for part of the run), each model
bench took 378 to 512 s, each func 327 to 353 s, each wake 217 to 235 s, each wake0 164 to
186 s, each pd run 165 to 203 s, each loop_servo 142 to 475 s, each range search 59 to 217 s
and each offset sample 6 to 35 s, and the AC benches 9 to 107 s. The wake benches take their
final value from an operating point of their own and simulate one channel: at tt a wake took
115 s against the 297 s of the old deck, which carried a second channel for its final value
(doc/records.md). The layout build takes about 10 s and the synthesis of rs_seq a few seconds.

The whole of `.ci/run` on a clean clone at 0f4023d (empty HOME, 2026-12-21) took 31 min 21 s on
8 cores and 174.7 CPU-minutes (user plus system, as `time` printed them), with both
configurations ending SIGNOFF PASS and 94 tests passed. Run again at bd8044e, which changed
only documents and signoff/pending, with nothing else on the machine, it took 27 min 52 s and
176.9 CPU-minutes, with the same verdicts. That is over the 150 CPU-minutes that
CI may take on a machine with two cores; signoff/pending keeps it as an open item (ci_cpu).
The five corners and the model bench's longer start-up run added most of it since the last
landing. The pair's iq_match takes about 87 s of CPU a sample (43 CPU-minutes for 30 samples
at tt), and its wake 2 to 5 minutes a run, which is why the pair's configuration runs
outside CI.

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

## Sign-off

`signoff` is the tool that the project's sign-off needs: `signoff run signoff/reckon_servo.toml`
builds nothing, simulates every bench at the corners (and 30 fixed-seed mismatch samples for
the offset), runs the model, the sequencer's benches and its flow, plants the faults in
tests/faults/ and judges every row. `signoff run signoff/rs_stage1.toml` checks the drawn
stage 1 (DRC, LVS, extraction) and its own gain row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending with its reason; CI prints that list. `.ci/run` installs what the project
uses, builds everything, runs `signoff run` on each configuration in signoff/, prints
signoff/pending and then runs `make test`. The pair's configuration, iq/reckon_servo_iq.toml,
is signed off the same way by `make iq`, outside CI until its matching bench fits CI's time.
