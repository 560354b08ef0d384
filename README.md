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

Every figure below comes from the schematic netlists (xschem, with junction areas and the
estimated wire loads of spice/reckon_servo.spice), in one run of `signoff run
signoff/reckon_servo.toml` on 2026-12-20, which ended SIGNOFF OPEN: every row that the
channel's transistors can show is met, and what is still open is listed in signoff/pending.
Where a row prints several values (one per code, or per mode), the range is given. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C,
low R and C). The last two rows are the project's own (see doc/design_review.rst, row 11);
noise and hd3 are stretch rows, printed and gating nothing.

| row | limit | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| gain | -0.5 to 0.5 | dB | -0.07882 to -0.03205 | -0.01502 to -0.004984 | -0.1942 to -0.06298 |
| bandwidth | >= 2.5 | MHz | 5.367 | 5.43 | 5.268 |
| hp_corner | 10 to 22 | kHz | 14.99 to 15.08 | 12.36 to 12.82 | 18.31 to 18.57 |
| wake | <= 4 | us | 1.521 | 2.021 | 1.275 |
| offset | -20 to 20, mean +- 3 sigma of 30 samples | mV | -7.908 to 8.175 | -7.556 to 7.616 | -8.067 to 8.832 |
| i_active | <= 1.5 (tt) | mA | 0.9495 |  |  |
| i_powerdown | <= 2 (85 C) | uA | 0.00023 | 0.00017 | 0.00041 |
| pm_stage1 | >= 55 | deg | 67.02 | 66.57 | 67.08 |
| pm_stage1_cm | >= 45 | deg | 108.5 | 107.7 | 112.6 |
| pm_stage2 | >= 55 | deg | 60.43 | 64.38 | 56.99 |
| pm_stage2_cm | >= 45 | deg | 82.56 | 82.51 | 82.64 |
| pm_servo_acq | >= 45 | deg | 80.74 to 84.97 | 82.59 to 85.64 | 78.39 to 84.05 |
| pm_servo_rx | >= 45 | deg | 89.61 to 89.93 | 89.63 to 89.92 | 89.57 to 89.97 |
| pm_integrator | >= 45 | deg | 74.4 to 78.88 | 75.49 to 78.88 | 73.42 to 79.31 |
| pm_integrator_cm | >= 45 | deg | 92.82 to 100.8 | 91.8 to 98.46 | 95.35 to 103.7 |
| function_tt | -0.5 to 0.5 (tt) | dB | -0.086 |  |  |
| function | -0.5 to 0.5 | dB | -0.086 | -0.0269 | -0.1928 |
| noise | <= 25 (stretch) | nV/rtHz | 36.53 | 29.22 | 43.91 |
| hd3 | <= -50 (stretch) | dBc | -91.37 | -95.45 | -86.39 |
| wake_code0 | <= 4 (own row) | us | 0.6457 | 1.496 | 0.6 |
| start_outputs_high | <= 4 (own row) | us | 0.8219 | 1.834 | 0.5251 |

The loop benches also print each amplifier's loaded gain at 1 kHz and its tail's Vsd, which
the gain and headroom budgets use:

| amplifier | a0_db tt | a0_db ss_cold | a0_db ff_hot | tail Vsd at ss_cold |
|---|---|---|---|---|
| OTA1 (stage 1, code 0, receive) | 63.8 dB | 67.4 dB | 58.7 dB | 160 mV |
| OTA2 (stage 2, code 0, receive) | 66.7 dB | 70.6 dB | 62.6 dB | 156 mV |
| OTA3 (integrator, acquisition, code 0) | 62.6 dB | 66.0 dB | 57.8 dB | 163 mV |

Not yet shown: the sequencer's own bench, reset test and flow, the real-number model and its
agreement with the transistors, the drawn rs_stage1, and rs_seq's share of the power-down
current. The noise stretch row is missed (29 to 44 nV/rtHz against 25). A .noise run of the same
schematic at tt with ngspice's per-device contributions, outside CI, puts about 80 % of the
output noise power at 1 MHz in stage 1's first-stage NMOS loads (M3/M4, thermal and 1/f), so
they are the lever for a later pass.

Each run is one thread. In the run above, on 8 cores with the other runs beside it, each wake
transient took 25 to 27 s, each func transient 42 to 44 s and each AC bench 3 to 9 s (from the
run folders' file times); the whole sign-off took 98 s.


## Running it

A fresh clone needs ngspice 45, xschem, Icarus Verilog, Tcl, Python 3 with NumPy and pytest,
the sky130A kit in `$PDK_ROOT`, and the sign-off command `signoff`. The main job, the whole
channel woken by rs_seq at 30 dB with a 30 mV input offset and a 500 kHz tone at the typical
corner:

    make all && signoff sim signoff/reckon_servo.toml func --corner tt

The project's tests (the committed schematics against their device lists, and the known-answer
tests of the measurements that the project writes), which CI runs after the sign-off:

    make test

## Sign-off

`signoff` is the tool that the project's sign-off needs: `signoff run signoff/reckon_servo.toml`
builds nothing, simulates every bench at the three corners of the specification (and 30
fixed-seed mismatch samples for the offset), plants the faults in tests/faults/ and judges
every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending with its reason; CI prints that
list. `.ci/run` installs what the project uses, builds everything, runs `signoff run` on each
configuration in signoff/, prints signoff/pending and then runs `make test`.
