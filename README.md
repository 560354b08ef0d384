# reckon-servo

reckon-servo is one I channel of a duty-cycled receive baseband gain macro for a low-power
zero-IF radio, on SKY130 (sky130A, 1.62 to 1.98 V, -40 to 85 C). It gives 0 to 30 dB of
differential gain in 6 dB steps and wakes from power-down to a settled, offset-free output
within 4 us.

A zero-IF mixer leaves tens of millivolts of DC at baseband, and 30 dB of gain turns that into
clipping. The channel removes it with a DC servo: an active-RC integrator senses the second
stage's output and injects current through fixed resistors Rinj into the first stage's
virtual grounds. The servo loop gain is A2 Rf1 / (s Rinj R C), whatever the first stage's code,
so the integrator's input resistor R switches with the second stage's code and the high-pass
corner stays put. R also switches between a 500 kHz acquisition corner, used for the first
3.5 us after each wake, and a 15 kHz receive corner. Only R switches, so the integrator keeps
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
| rs_seq | rtl/rs_seq.sv | wake-up sequencer, co-simulated in ngspice through d_cosim and Icarus |

Each OTA is a fully differential two-stage Miller amplifier with a PMOS input pair at
L = 0.15 um in its own n-well, cascoded by PMOS devices whose gates sit on vcm, and an
RC-sensed CMFB that compares a quarter of the output sum with vcm (0.3 V) and drives the
output stage's PMOS loads. Outputs that rise above the common mode therefore turn those loads
off, which is what keeps an amplifier whose outputs start at vdd from latching there.

The leaf schematics in xschem/ are drawn in xschem, with the reason for each size written
beside the device, and `make` netlists them. rs_stage1 is also drawn in Magic by
layout/rs_stage1.tcl, and every bench simulates its extracted netlist. doc/design_review.rst
holds the review of the plan and doc/failures.md the failures met while building it.

## Results

Stage 1 is simulated from its extracted layout (Magic, wiring capacitance) in every bench;
rs_bias, rs_stage2 and rs_servo are simulated from their schematic netlists, with junction
areas and the estimated wire loads of spice/reckon_servo.spice. Every figure below comes from
one run of `signoff run signoff/reckon_servo.toml` on 2026-12-20, which ended SIGNOFF OPEN:
every transistor row is met at every corner, and what is still open is listed in
signoff/pending. Where a row prints several values (one per code, or per mode), the range is
given; the offset is the mean less and plus three sigma of 30 samples. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and
C) and ss_cold_lowrc (ss, 1.62 V, -40 C, low R and C), a crossing of the ranges kept as a
corner because both stages first missed their margin there (doc/crossings.md). The last two
rows are the project's own (see doc/design_review.rst, row 11); noise and hd3 are stretch
rows, printed and gating nothing.

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|---|
| gain | -0.5 to 0.5 | dB | -0.0622 to -0.01832 | -0.006008 to 0.00921 | -0.1946 to -0.05674 | -0.1452 to -0.04898 |
| bandwidth | >= 2.5 | MHz | 3.597 | 3.489 | 3.709 | 5.054 |
| hp_corner | 10 to 22 | kHz | 14.99 to 15.08 | 12.38 to 12.85 | 18.28 to 18.57 | 20.65 to 21.69 |
| wake | <= 4 | us | 1.671 | 1.926 | 1.396 | 1.245 |
| offset | -20 to 20 | mV | -8.006 to 6.986 | -7.945 to 6.723 | -7.852 to 7.344 |  |
| i_active | <= 1.5 (tt) | mA | 1.026 |  |  |  |
| i_powerdown | <= 2 (85 C) | uA | 0.001554 | 0.001188 | 0.00222 | 0.001188 |
| pm_stage1 | >= 55 | deg | 74.67 | 79.13 | 70.16 | 66.77 |
| pm_stage1_cm | >= 45 | deg | 89.68 | 84.55 | 80.64 | 63.17 |
| pm_stage2 | >= 55 | deg | 68.63 | 72.21 | 65.8 | 62.12 |
| pm_stage2_cm | >= 45 | deg | 87.54 | 88.16 | 86.75 | 84.07 |
| pm_servo_acq | >= 45 | deg | 77.27 to 82.51 | 79.49 to 83.27 | 74.63 to 81.43 | 77.24 to 82.28 |
| pm_servo_rx | >= 45 | deg | 89.5 to 89.86 | 89.53 to 89.85 | 89.46 to 89.89 | 89.47 to 89.84 |
| pm_integrator | >= 45 | deg | 69.18 to 74.08 | 69.25 to 73.22 | 69.09 to 75.35 | 62.37 to 68.85 |
| pm_integrator_cm | >= 45 | deg | 90.87 to 100.6 | 89.81 to 97.97 | 94.11 to 104.9 | 89.48 to 99.29 |
| function_tt | -0.5 to 0.5 (tt) | dB | -0.1019 |  |  |  |
| function | -0.5 to 0.5 | dB | -0.1019 | -0.0471 | -0.221 | -0.1336 |
| noise | <= 25 (stretch) | nV/rtHz | 19.32 | 16.15 | 22.52 | 15.46 |
| hd3 | <= -50 (stretch) | dBc | -91.79 | -96.16 | -86.71 | -80.42 |
| wake_code0 | <= 4 (own row) | us | 0.7537 | 1.03 | 0.7634 | 0.8143 |
| start_outputs_high | <= 4 (own row) | us | 0.5089 | 1.355 | 0.1954 | 1.008 |

The power-down figure is the current from vdd (0.26 to 0.50 nA) and from the input source
(0.93 to 1.72 nA) together, at 85 C; the logic is not in it yet. The wake runs start from the
power-down operating point and take the final value from a second channel held in receive.
The loop benches also print each amplifier's loaded gain at 1 kHz and its tail's Vsd, which
the gain and headroom budgets use:

| amplifier | a0_db tt | a0_db ss_cold | a0_db ff_hot | tail Vsd at ss_cold |
|---|---|---|---|---|
| OTA1 (stage 1, code 0, receive, extracted) | 64.4 dB | 69.1 dB | 58.0 dB | 153 mV |
| OTA2 (stage 2, code 0, receive) | 66.7 dB | 70.6 dB | 62.6 dB | 156 mV |
| OTA3 (integrator, acquisition, code 0) | 62.6 dB | 66.0 dB | 57.8 dB | 162 mV |

At the slow corners and 30 dB the integrator's pair is starved for a while after the wake
(the wake bench prints OTA3's least tail Vsd once the bias is up: -1.2 mV at ss_cold, 534 mV
at tt); the cause is in doc/failures.md, and the wake row keeps 2 us of margin.

rs_stage1's own configuration, `signoff run signoff/rs_stage1.toml`, ended SIGNOFF PASS in the
same session: zero DRC errors in KLayout's and Magic's rules, an LVS match in netgen, the
extraction, and stage1_gain on the extracted cell at the three corners (-0.21 dB worst, at
ff_hot), with the planted layout fault caught. The layout is 235 x 286 um, in three strips
(input array, pair quad and cascodes; loads and output stage; CMFB, vcm sense and control
buffers), each with the p half above its wiring channel and the n half mirrored below it:

![rs_stage1 layout](doc/img/rs_stage1_layout.png)

The crossings of the ranges are recorded in doc/crossings.md (`make crossings`, outside CI).

Not yet shown: the sequencer's own bench, reset test and flow, the real-number model and its
agreement with the transistors, and rs_seq's share of the power-down current.

Each run is one thread. In the run above, on 8 cores with the other runs beside it, each wake
transient took 203 to 239 s (it simulates two channels), each wake0 204 to 215 s, each func
transient 114 to 125 s, latch0 15 to 20 s and each AC bench 4 to 163 s (from the run folders'
file times); the whole sign-off took 10 min 48 s. Alone on the machine, a wake run at tt took
265 s and a func run 137 s (`signoff sim ... --corner tt`), which leaves a wake run 35 s
under the 5 minutes that one run may take. The layout build takes about 10 s, and the
rs_stage1 sign-off with DRC, LVS, extraction, its row and its fault about 30 s. The whole
of `.ci/run` on a clean clone took 14 min 38 s on 8 cores.

## Running it

A fresh clone needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, Tcl, Python 3
with NumPy and pytest, the sky130A kit in `$PDK_ROOT`, and the sign-off command `signoff`. The main job, the whole
channel woken by rs_seq at 30 dB with a 30 mV input offset and a 500 kHz tone at the typical
corner:

    make all && signoff sim signoff/reckon_servo.toml func --corner tt

The project's tests (the known-answer tests of the measurements that the project writes),
which CI runs after the sign-off:

    make test

## Sign-off

`signoff` is the tool that the project's sign-off needs: `signoff run signoff/reckon_servo.toml`
builds nothing, simulates every bench at the three corners of the specification (and 30
fixed-seed mismatch samples for the offset), plants the faults in tests/faults/ and judges
every row. `signoff run signoff/rs_stage1.toml` checks the drawn stage 1 (DRC, LVS,
extraction) and its own gain row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending with its reason; CI prints that
list. `.ci/run` installs what the project uses, builds everything, runs `signoff run` on each
configuration in signoff/, prints signoff/pending and then runs `make test`.
