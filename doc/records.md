# The model and its long records

model/rs_model.sv is a timed real-number model of the channel. Each stage is a gain and one
pole per code with a slew limit and output limiting, and the servo is an integrator with its
R C per mode and stage-2 code, its own DC gain and excess lag, feeding stage 1 through
Rf1/Rinj. After pd falls the model holds its power-down output through a start-up time, and
then continues from the state that the transistors reach by the end of their start-up. The
state advances on a fixed 1 ns step by explicit integration, each pole by its exact step
response.

Every parameter comes from the model bench's block runs at the corner
(model/blocks.spice, on the four leaves with stage 1 extracted): gains at 300 kHz, poles from
the phase lag at 1 MHz, the integrator's time constant from its gain at 300 kHz, the injection
gain and the integrator's DC gain from the 30 dB operating point, swing and slew from 0.27 V
input steps, the switch step at the change to receive, and the start-up from a
power-down-to-active run with static controls. That run ends the start-up once the output
has reached half the amplified offset and the integrator's summing nodes are back within
5 mV of each other (doc/failures.md has why). The model's output stays at its power-down
level during the start-up, where the transistors' outputs swing by up to 0.9 V.

The integrator's R C comes out within about 1 % of its nominal value at tt, but the loop is
faster than A2 Rf1 / (Rinj R C) says. At tt the transistors' acquisition loop decays with
about 0.226 us, where 1/(2 pi 500 kHz) = 0.318 us is nominal, because the stages' and the
integrator's phase lags near the loop's own rate speed up a decaying response. The model
carries those lags. Its receive corners A2 kinj / (2 pi R C) (14.9 kHz at tt, 12.3 to
12.7 kHz at ss_cold, 18.2 kHz at ff_hot) agree with the hp bench's figures.

## Agreement with the transistors

The model bench (`signoff sim signoff/reckon_servo.toml model`) wakes the model under rs_seq
as the wake bench (benches/wake_bench.tcl) wakes the transistors (30 dB, 30 mV input offset,
56 acquisition cycles at 16 MHz, en at 1 us), runs the transistor wake of one channel under
d_cosim with the final value from the block runs' operating point, and takes t_wake of both
with measure::settle (model/measure.tcl), as the wake bench does. The row model_wake holds
wake_err_pct within 10 %.

| corner | t_wake model (us) | t_wake transistors (us) | wake_err_pct | bench run time |
|---|---|---|---|---|
| tt | 1.677 | 1.674 | 0.14 | 2 min 23 s |
| ss_cold | 1.895 | 1.880 | 0.76 | 3 min 2 s |
| ff_hot | 1.404 | 1.406 | -0.15 | 2 min 37 s |
| ss_cold_lowrc | 1.179 | 1.158 | 1.74 | 3 min 24 s |

These figures come from the whole sign-off run of 2026-12-21 at commit 1af2161
(`signoff run signoff/reckon_servo.toml`, SIGNOFF PASS), with every other bench running
beside the model bench on 8 cores. Run by itself at tt with `-j 1`, beside other work on the
machine, the bench took 2 min 27 s. The bench also prints the model's own figures:

| figure | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|
| tau_acq0_us, tau_acq1_us (R C in acquisition, g2 = 0, 1) | 0.157, 0.631 | 0.192, 0.789 | 0.128, 0.509 | 0.117, 0.482 |
| tau_rx0_us, tau_rx1_us (R C in receive, g2 = 0, 1) | 5.27, 21.0 | 6.53, 25.1 | 4.26, 17.0 | 3.94, 14.9 |
| t_start_us (start-up after pd falls) | 0.766 | 0.859 | 0.762 | 0.646 |
| kinj (Rf1/Rinj as measured) | 0.495 | 0.505 | 0.489 | 0.511 |
| a0_int (integrator's DC gain) | 1336 | 1994 | 769 | 1448 |
| swing_out_v (differential) | 1.75 | 1.59 | 1.89 | 1.58 |
| slew_out_v_per_us | 34.1 | 29.4 | 39.1 | 36.9 |
| step_rx_uv (switch step at srvp/srvn) | -0.009 | 0.005 | -0.061 | 0.005 |

## The wake benches' final value

benches/wake.sp and benches/wake0.sp took the final value from a second channel held in
receive beside the one that wakes, whose operating point at t = 0 gave it. The wake bench
(benches/wake_bench.tcl) now runs that receive-mode operating point as an ngspice run of its
own and then the transient of one channel. Both ways once at tt on 2026-12-21, the old decks
at 1162d31 and the new bench, each with `signoff sim signoff/reckon_servo.toml wake --corner
tt` (and wake0), beside other runs on the machine, run times from the run folders' file
times:

| bench | final value (mV), old / new | t_wake_us, old / new | run time, old / new |
|---|---|---|---|
| wake (30 dB) | 0.35617490 / 0.356175 | 1.67421 / 1.67421 | 297 s / 115 s (op 6 s) |
| wake0 (0 dB) | 0.04445406 / 0.0444541 | 0.753678 / 0.753678 | 414 s / 157 s (op 11 s) |

The final values agree to the six digits that the new bench prints (0.1 nV), and t_wake,
t_ready_us (3.637) and tail3_vsd_min_mv (533.22 at 30 dB) are unchanged. At ss_cold the new
bench reads 1.88023 us at 30 dB and 1.02999 us at 0 dB (201 s and 193 s, both benches side
by side), as the sign-off run of 1af2161 did.

## Stage 1 with its parallel fingers merged

Every bench simulates stage 1 from `make merged`: signoff's extraction of the drawn cell with
each group of parallel fingers written once by layout/merge_fingers.tcl, as m copies of the
finger with the kit's mult set to the same count (doc/failures.md has why not one wide
device). The 536 MOS fingers become 56 instances, and with the 222 resistor segments and 11
MIMs stage 1 has 289 kit instances where it had 769. `make merge-compare` runs
compare/merge.toml (the channel's configuration with a bench, op_points, that prints the
operating point) once on that netlist and once with `-D merged=`, which simulates Magic's
extraction as it is. Both ran on 2026-12-21 on the circuits and merge of commit fd1cdc5,
rs_bias, rs_stage2 and rs_servo from their schematics:

| figure | corners | merged against unmerged |
|---|---|---|
| operating point at codes 0 and 5: outputs, both stages' outputs and summing nodes, the servo's outputs and summing nodes, vcm, the three tails (32 values) | tt, ss_cold_lowrc, ff_hot_highrc | every value the same to the six digits printed |
| loop_s1 and loop_s2: a0_db, pm_dm_deg, pm_cm_deg, tail_vsd_mv | ss_cold_lowrc, ff_hot_highrc | the same to six digits (pm_stage1 60.6707 deg, pm_stage1_cm 83.8902 deg at ss_cold_lowrc) |
| bw_mhz | ss_cold_lowrc, ff_hot_highrc | 5.67443 and 2.71805 MHz in both |
| en_nv | ss_cold_lowrc, ff_hot_highrc | 15.2569 and 24.1947 nV/rtHz in both |
| vos_mv, 30 fixed-seed samples | tt | mean 0.26 mV, sigma 1.77 mV merged; mean 0.02 mV, sigma 1.92 mV unmerged |

The two offset sets draw different numbers, because the merged netlist has fewer instances
to draw for, so they agree only within their sampling error: about 0.34 mV on the mean and
13 % on sigma for 30 samples. Their mean plus three sigma is 5.56 and 5.78 mV.

The pair's cost was read from ngspice's own accounting (`rusage everything` appended to the
run.sp that `signoff sim signoff/reckon_servo_iq.toml iq_symmetry --corner tt` wrote, six AC
points of the pair, run again alone by ngspice, once with MC_MM_SWITCH set to 1 as a mismatch
sample has it):

| pair, one run at tt | expansion | analysis | whole run | iterations |
|---|---|---|---|---|
| merged, no mismatch | 1.29 s | 4.36 s | 6.1 s | 2,027 |
| merged, mismatch | 1.27 s | 7.01 s | 8.8 s | 3,345 |
| unmerged, no mismatch | 4.66 s | 27.4 s | 32.8 s | 2,846 |
| unmerged, mismatch | 5.31 s | 73.3 s | 79.2 s | 8,330 |

Most of the saving is in what ngspice counts as analysis time: each kit instance's model
parameters are worked out while the circuit is set up, and that setup falls with the
instance count.

The spread that the merged instance draws was checked on its own, in one ngspice run at tt
with mismatch on: 300 copies each of twenty pfet_01v8 fingers (10/0.15, Vsg 1.1 V, Vsd
1.2 V), of the same twenty as one instance with m = mult = 20, and of one device with W = 200
and nf = 20. Their drain currents spread by 0.345 %, 0.350 % and 0.352 % (sigma over mean),
where 300 samples resolve about 4 %.

## Long records

`make bursts` and `make sweeps` run the model under rs_seq (model/rs_model_records.sv) with
the parameters of tt, ss_cold and ff_hot, which `make model` takes from the model bench's
block runs alone. model/records.py splits each record at every rise of en and every change
of the gain code, fits the DC (and the tone, in the sweeps) over the end of each span, and
gives the settling time as the last time that the output is more than 20 mV from that fit.
Every figure below comes from the model, in the run of `make bursts sweeps` on 2026-12-21.

### Receive bursts

Three bursts at 30 dB, each a wake from power-down followed by 1 ms of receive and 240 us of
power-down, with an input offset of 30, -25 and 12 mV in turn. The offset is the output's
mean over the last 200 us of each burst.

| burst | offset in | settling tt | ss_cold | ff_hot | offset out tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 1 (from 10 us) | 30 mV | 1.67 us | 1.89 us | 1.40 us | 0.356 mV | 0.236 mV | 0.618 mV |
| 2 (from 1260 us) | -25 mV | 1.63 us | 1.83 us | 1.37 us | -0.297 mV | -0.196 mV | -0.515 mV |
| 3 (from 2510 us) | 12 mV | 1.46 us | 1.61 us | 1.25 us | 0.143 mV | 0.094 mV | 0.247 mV |

Every wake settles well inside the specification's 4 us, and each burst starts from a reset
integrator, so it keeps nothing of the one before. The residual offset at the output is
a1 vin / (kinj a0_int), which the integrator's finite DC gain leaves (0.36 mV for 30 mV at
tt).

![bursts](img/model_bursts.png)

### Gain sweeps

The channel stays awake with a 30 mV offset and a 5 mV, 200 kHz tone at the input, and the
code goes 0, 5, 2 (0, 30 and 12 dB) and then through every code in turn, 120 us each. Every
change restarts acquisition. The gain is the fitted tone's over the last 40 us of each span,
less 6 dB per code.

| code | settling tt (us) | ss_cold | ff_hot | offset tt (mV) | ss_cold | ff_hot | gain error tt (dB) | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 0 (wake at 1 us) | 0 | 0 | 0 | 0.046 | 0.032 | 0.079 | -0.030 | -0.013 | -0.061 |
| 5 | 20.0 | 23.8 | 16.1 | 0.374 | 0.300 | 0.620 | -0.092 | -0.027 | -0.224 |
| 2 | 1.07 | 1.20 | 0.94 | 0.181 | 0.128 | 0.312 | -0.061 | -0.023 | -0.138 |
| 0 | 0.74 | 0.85 | 0.65 | 0.046 | 0.032 | 0.079 | -0.030 | -0.013 | -0.061 |
| 1 | 0.35 | 0.37 | 0.33 | 0.091 | 0.064 | 0.158 | -0.026 | -0.004 | -0.068 |
| 2 | 0.47 | 0.52 | 0.43 | 0.181 | 0.128 | 0.312 | -0.061 | -0.023 | -0.138 |
| 3 | 5.24 | 6.55 | 4.04 | 0.360 | 0.256 | 0.617 | -0.089 | -0.025 | -0.219 |
| 4 | 12.7 | 15.1 | 10.2 | 0.188 | 0.150 | 0.314 | -0.064 | -0.025 | -0.144 |
| 5 | 20.0 | 23.8 | 16.1 | 0.374 | 0.300 | 0.620 | -0.092 | -0.027 | -0.224 |

The gain errors stay within 0.25 dB at every code and corner. Settling after a change to
codes 3, 4 and 5 misses 4 us (4.0 to 23.8 us). The acquisition servo, with its corner near
500 kHz, follows much of the 200 kHz tone, and the switch to receive freezes what it held
into the integrator, which the 15 kHz receive corner then removes with a time constant of
about 10.6 us. The frozen error scales with the gain, so the codes up to 2 settle within
1.3 us. A tone present at the end of acquisition therefore leaves a decaying offset at the
output, larger than the 20 mV band at the three highest codes, whatever the wake time with
the offset alone.

The wake at 0 dB reads no settling at all in the model, because the model's output holds
its power-down level through the start-up, where the transistors' outputs swing (the wake0
bench reads 0.75 us at tt). The model's start-up is taken from a 30 dB run, and it is the
30 dB wake that the model is compared on.

![gain sweeps](img/model_sweeps.png)

## The I/Q pair's matching before the resize, at ss_cold and ff_hot

This record is of the pair before its resistors and mirrors were sized for matching. The
pair's matching rows are judged at tt, ss_cold_lowrc and ff_hot_highrc. `make iq-corners`
runs the same bench at the specification's other two corners (`signoff sim
signoff/reckon_servo_iq.toml iq_match --corner ss_cold,ff_hot -j 2 --out build/iq_corners`,
30 fixed-seed samples a corner, stage 1 extracted and the other leaves from their
schematics). It was run on 2026-12-21 at commit 4b31105 and took 48 min with two runs side by
side (94 CPU-minutes). Every figure is mean plus and minus three sigma. The tt column comes
from the same bench at tt on commit 86674d6, whose iq_match deck differs in one comment only.
Every gain row missed at every corner. At ss_cold the phase rows met only at code 0 and
200 kHz and at code 5 and 50 or 200 kHz, and every corner row missed. At ff_hot every phase
row but code 5 at 1 MHz met, and so did the corner rows of codes 0 to 3.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| iq_gain_c0 | -0.163 to 0.153 | -0.171 to 0.169 | -0.163 to 0.152 | ±0.1 dB |
| iq_gain_c1 | -0.214 to 0.190 | -0.214 to 0.201 | -0.214 to 0.189 | ±0.1 dB |
| iq_gain_c2 | -0.168 to 0.165 | -0.166 to 0.176 | -0.168 to 0.164 | ±0.1 dB |
| iq_gain_c3 | -0.289 to 0.294 | -0.282 to 0.298 | -0.288 to 0.291 | ±0.1 dB |
| iq_gain_c4 | -0.257 to 0.283 | -0.262 to 0.298 | -0.256 to 0.280 | ±0.1 dB |
| iq_gain_c5 | -0.343 to 0.376 | -0.341 to 0.384 | -0.340 to 0.371 | ±0.1 dB |
| iq_phase_c0_50k | -0.33 to 0.30 | -3.39 to 3.45 | -0.34 to 0.31 | ±1 deg |
| iq_phase_c0_200k | -0.21 to 0.20 | -0.86 to 0.88 | -0.21 to 0.19 | ±1 deg |
| iq_phase_c0_1m | -0.97 to 0.91 | -1.04 to 1.02 | -0.92 to 0.86 | ±1 deg |
| iq_phase_c5_50k | -0.48 to 0.48 | -0.43 to 0.44 | -0.55 to 0.55 | ±1 deg |
| iq_phase_c5_200k | -0.63 to 0.59 | -0.66 to 0.62 | -0.60 to 0.56 | ±1 deg |
| iq_phase_c5_1m | -3.09 to 2.86 | -3.23 to 3.05 | -2.93 to 2.68 | ±1 deg |
| iq_corner_c0 to c3 (worst) | -2.10 to 1.98 | -28.7 to 29.0 | -1.88 to 1.74 | ±2 % |
| iq_corner_c4, c5 (worst) | -3.08 to 3.17 | -2.84 to 2.94 | -2.85 to 2.91 | ±2 % |

The 2 MHz phase, printed and judged by no row, reads -1.94 to 1.83 degrees at code 0 and
-5.65 to 5.23 at code 5 at tt (-2.08 to 2.05 and -5.87 to 5.55 at ss_cold, -1.84 to 1.72 and
-5.37 to 4.93 at ff_hot).

The tail probes print each OTA's tail current as its mirror gives it (the tail device's own
spread left out). Mean and sigma over the 60 currents of each corner's 30 samples:

| tail | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage 1 | 131.0 uA, 4.8 % | 116.7 uA, 5.4 % | 138.5 uA, 4.3 % |
| stage 2 | 29.6 uA, 3.0 % | 27.6 uA, 3.5 % | 30.6 uA, 2.7 % |
| servo | 19.0 uA, 3.3 % | 17.0 uA, 4.0 % | 20.4 uA, 3.0 % |

At ss_cold the receive corner at codes 0 to 3 (g2 low) spreads far more than elsewhere: over
the 60 channels it runs from 8.96 to 12.81 kHz (sigma 6.1 %), against 12.65 to 13.06 kHz at
codes 4 and 5 and a sigma near 0.5 % at tt and ff_hot. The low tail reaches under the
specification's 10 kHz in two channels of 60. The spread does not follow any tail current
(correlation under 0.25), and it is not yet traced.

## The I/Q pair's matching after the resize

After the resistors and tail mirrors were sized for matching (the README's section on the
pair), iq_match was run at tt (`signoff sim iq/reckon_servo_iq.toml iq_match --corner tt -j 5`,
commit 91b24a0, 9 min 23 s and 43 CPU-minutes for 30 samples) and at the two corners that its
rows name (`--corner ss_cold_lowrc` and `--corner ff_hot_highrc`, commit fe552e1, run side by
side with the sign-off's CI run), all on 2026-12-21 with stage 1 extracted and the other leaves
from their schematics. Mean less and plus three sigma of 30 fixed-seed samples:

| row | tt | ss_cold_lowrc | ff_hot_highrc | limit |
|---|---|---|---|---|
| iq_gain_c0 | -0.045 to 0.048 | -0.120 to 0.110 | -0.044 to 0.047 | ±0.1 dB |
| iq_gain_c1 | -0.062 to 0.059 | -0.109 to 0.094 | -0.063 to 0.060 | ±0.1 dB |
| iq_gain_c2 | -0.055 to 0.057 | -0.083 to 0.083 | -0.055 to 0.058 | ±0.1 dB |
| iq_gain_c3 | -0.047 to 0.046 | -0.076 to 0.072 | -0.047 to 0.046 | ±0.1 dB |
| iq_gain_c4 | -0.053 to 0.055 | -0.079 to 0.081 | -0.053 to 0.055 | ±0.1 dB |
| iq_gain_c5 | -0.051 to 0.049 | -0.087 to 0.086 | -0.049 to 0.048 | ±0.1 dB |
| iq_phase_c0_50k | -0.13 to 0.12 | -0.59 to 0.52 | -0.09 to 0.09 | ±1 deg |
| iq_phase_c0_200k | -0.06 to 0.06 | -0.14 to 0.13 | -0.06 to 0.07 | ±1 deg |
| iq_phase_c0_1m | -0.26 to 0.29 | -0.25 to 0.29 | -0.33 to 0.36 | ±1 deg |
| iq_phase_c5_50k | -0.11 to 0.12 | -0.27 to 0.27 | -0.09 to 0.10 | ±1 deg |
| iq_phase_c5_200k | -0.15 to 0.17 | -0.13 to 0.15 | -0.19 to 0.21 | ±1 deg |
| iq_phase_c5_1m | -0.74 to 0.82 | -0.63 to 0.74 | -0.90 to 0.98 | ±1 deg |
| iq_corner_c0 | -0.91 to 0.85 | -3.04 to 2.66 | -0.82 to 0.79 | ±2 % |
| iq_corner_c1 | -0.89 to 0.84 | -2.27 to 1.99 | -0.82 to 0.79 | ±2 % |
| iq_corner_c2 | -0.87 to 0.83 | -1.74 to 1.54 | -0.82 to 0.80 | ±2 % |
| iq_corner_c3 | -0.82 to 0.80 | -1.44 to 1.29 | -0.82 to 0.80 | ±2 % |
| iq_corner_c4 | -0.66 to 0.69 | -1.80 to 1.69 | -0.76 to 0.80 | ±2 % |
| iq_corner_c5 | -0.66 to 0.69 | -1.48 to 1.43 | -0.77 to 0.81 | ±2 % |

Every row is met at tt and ff_hot_highrc, the thinnest being the phase at 1 MHz and code 5 at
ff_hot_highrc (0.98 degrees). At ss_cold_lowrc the gain and corner rows of codes 0 and 1 miss,
and one sample carries it: sample 7 reads -0.118 dB and -3.02 % at code 0, -0.083 dB and
-1.93 % at code 1 and -0.045 dB at code 2, an error that shrinks as stage 1's gain rises, while
the other 29 samples stay within 0.065 dB at code 0. Its tail currents are unremarkable
(stage 1 119.4 and 120.2 uA). It is not yet traced. The phase at 2 MHz, judged by no row, has a
sigma of 0.48 degrees at code 5 at tt, 0.44 at ss_cold_lowrc and 0.55 at ff_hot_highrc. The
tail probes read stage 1's tail at a sigma of 0.9 % at tt (mean 124.7 uA).

`make iq-corners` (ss_cold and ff_hot) has not been run on the resized pair. The same day,
`signoff sim iq/reckon_servo_iq.toml iq_wake iq_supply iq_pd --corner tt` (commit fe552e1, 8 min
39 s) gave iq_wake 2.124 us for both channels with 1.70 mV of droop across the pads, iq_active
2.004 mA, iq_powerdown 0.142 uA at 85 C, and crosstalk from I to Q of -198.3 dBc with the
nominal package and -186.2 dBc with its bond wires four times as long.

## Operating points seeded from the first

The benches that solve several operating points of one circuit (gain, hp, range, iq_match)
make every one of them by gmin stepping from scratch. In ngspice 45 a later point cannot
start from an earlier one within a plain deck. Every `op` and `ac` begins again from the
devices' initial junction voltages, `noopac` acts only on linear circuits, a `.nodeset` is
read with the deck and no command sets one afterwards, and `reset` reloads the deck as it was
read. A seed therefore takes a second deck that carries the first point's solution
(`wrnodev`) as `.nodeset` lines, here every node inside the channel down to the leaves' own
nets (319 for the channel, 638 for the pair). We tried that at tt on the merged stage 1, on
copies of the run decks that `signoff sim` wrote, run by ngspice alone:

| bench, tt | one deck, as before | first deck (op) | second deck (seeded) |
|---|---|---|---|
| gain | 2,684 iterations, 2.72 s | 334 iterations, 0.97 s | 118 iterations, 1.64 s |
| range | 9,002 iterations, 8.57 s | 358 iterations, 1.31 s | 1,338 iterations, 3.58 s |
| iq_match, no mismatch | 2,027 iterations, 5.88 s | 340 iterations, 2.30 s | 118 iterations, 5.38 s |
| iq_match, sample 1 | 3,345 iterations, 10.15 s | 603 iterations, 3.07 s | 1,367 iterations, 6.74 s |

Times are ngspice's total elapsed time on a machine shared with other runs, where the same
deck varies by about a third from run to run. Most seeded points converge in about 20
iterations (two of range's 16 and two of the mismatch sample's six fell back to gmin
stepping), and every figure stays within 7e-5 of its unseeded value in its own unit. The
second deck's loading and expansion and the cost of the node sets themselves take back what
the iterations save, so no bench was changed to a pair of decks (doc/failures.md).

What the decks do instead is skip the first plain Newton attempt, which never converges on
the channel, and factor with KLU (`.option klu noopiter`, as iq_match already had). gain,
hp, range and offset were run old and new side by side on 2026-12-21 with `signoff sim` on a
copy of signoff/reckon_servo.toml whose benches were the old and new decks with
`rusage everything` added, stage 1 from build/merged/rs_stage1.spice ("extracted by the
project" in each run's cells.spice) and the other leaves from their schematics. The run
folders were /tmp/opseed/runs/cmp/BENCH_old_CORNER and BENCH_new_CORNER. Offset's figures
are sums over its 30 mismatch samples:

| bench | corner | iterations | analysis | expansion | elapsed |
|---|---|---|---|---|---|
| gain | tt | 2,684 to 2,052 | 2.30 to 1.48 s | 0.61 and 0.64 s | 3.45 to 2.68 s |
| gain | ss_cold_lowrc | 3,816 to 3,260 | 3.19 to 2.26 s | 0.62 and 0.61 s | 4.42 to 3.44 s |
| hp | tt | 2,684 to 2,052 | 3.06 to 2.07 s | 0.64 and 0.58 s | 4.28 to 3.07 s |
| hp | ss_cold_lowrc | 3,816 to 3,260 | 3.74 to 2.84 s | 0.62 and 0.55 s | 4.94 to 3.92 s |
| range | tt | 9,002 to 7,424 | 7.41 to 5.42 s | 0.60 and 0.64 s | 8.57 to 6.65 s |
| range | ss_cold_lowrc | 12,047 to 10,519 | 9.14 to 6.83 s | 0.64 and 0.61 s | 10.34 to 7.97 s |
| offset | tt | 20,499 to 17,723 | 15.10 to 11.16 s | 16.71 and 17.28 s | 46.30 to 43.19 s |
| offset | ss_cold_lowrc | 30,291 to 26,242 | 22.38 to 16.27 s | 17.71 and 17.52 s | 54.84 to 48.22 s |

Every figure printed the same to its last digit (err_db, fc_khz, range_pos_mv and
range_neg_mv, and vos_mv in each of the 60 samples but one, which moved by 1e-6 mV). Every
point still goes through gmin stepping, and none fell back to source stepping or a transient
operating point. Offset makes one operating point a run, so a seed from the same run has
nothing to start. Its saving is the skipped attempt alone, and most of its time is the
circuit's loading and expansion, once for each sample.

## The I/Q pair's matching with stage 1 merged

With stage 1 merged, iq_match ran at its rows' three corners in `make cpu-tally` (commit
b032934) and at ss_cold and ff_hot in `make iq-corners` (the same circuits and benches), on
2026-12-21, the other leaves from their schematics. The first three columns are the same
figures that CI's sign-off of the pair gave at 2324f31. Mean less and plus three sigma of 30
fixed-seed samples:

| row | tt | ss_cold_lowrc | ff_hot_highrc | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| iq_gain_c0 | -0.051 to 0.047 | -0.101 to 0.099, missed | -0.050 to 0.046 | -0.083 to 0.081 | -0.050 to 0.046 | ±0.1 dB |
| iq_gain_c1 | -0.065 to 0.061 | -0.083 to 0.083 | -0.066 to 0.061 | -0.074 to 0.073 | -0.065 to 0.061 | ±0.1 dB |
| iq_gain_c2 | -0.052 to 0.041 | -0.094 to 0.083 | -0.051 to 0.040 | -0.079 to 0.068 | -0.051 to 0.040 | ±0.1 dB |
| iq_gain_c3 | -0.061 to 0.056 | -0.089 to 0.085 | -0.061 to 0.056 | -0.078 to 0.074 | -0.061 to 0.056 | ±0.1 dB |
| iq_gain_c4 | -0.065 to 0.053 | -0.103 to 0.090, missed | -0.065 to 0.053 | -0.088 to 0.075 | -0.064 to 0.053 | ±0.1 dB |
| iq_gain_c5 | -0.069 to 0.063 | -0.097 to 0.092 | -0.069 to 0.064 | -0.085 to 0.080 | -0.069 to 0.064 | ±0.1 dB |
| iq_phase_c0_50k | -0.11 to 0.10 | -0.56 to 0.50 | -0.08 to 0.08 | -0.28 to 0.25 | -0.13 to 0.12 | ±1 deg |
| iq_phase_c0_200k | -0.05 to 0.05 | -0.14 to 0.12 | -0.05 to 0.06 | -0.05 to 0.05 | -0.05 to 0.05 | ±1 deg |
| iq_phase_c0_1m | -0.22 to 0.24 | -0.22 to 0.24 | -0.28 to 0.31 | -0.29 to 0.32 | -0.23 to 0.25 | ±1 deg |
| iq_phase_c5_50k | -0.13 to 0.12 | -0.27 to 0.25 | -0.10 to 0.10 | -0.15 to 0.14 | -0.14 to 0.14 | ±1 deg |
| iq_phase_c5_200k | -0.14 to 0.15 | -0.14 to 0.14 | -0.17 to 0.18 | -0.15 to 0.16 | -0.15 to 0.16 | ±1 deg |
| iq_phase_c5_1m | -0.65 to 0.70 | -0.59 to 0.63 | -0.79 to 0.86 | -0.72 to 0.77 | -0.67 to 0.73 | ±1 deg |
| iq_corner_c0 | -0.80 to 0.73 | -2.93 to 2.62, missed | -0.74 to 0.69 | -2.01 to 1.79, missed | -0.66 to 0.62 | ±2 % |
| iq_corner_c1 | -0.80 to 0.74 | -2.21 to 1.99, missed | -0.75 to 0.70 | -1.53 to 1.37 | -0.67 to 0.63 | ±2 % |
| iq_corner_c2 | -0.80 to 0.75 | -1.68 to 1.53 | -0.75 to 0.71 | -1.20 to 1.09 | -0.67 to 0.63 | ±2 % |
| iq_corner_c3 | -0.76 to 0.72 | -1.39 to 1.28 | -0.76 to 0.72 | -1.02 to 0.94 | -0.68 to 0.64 | ±2 % |
| iq_corner_c4 | -0.67 to 0.62 | -1.71 to 1.56 | -0.80 to 0.75 | -1.21 to 1.10 | -0.71 to 0.67 | ±2 % |
| iq_corner_c5 | -0.68 to 0.64 | -1.43 to 1.33 | -0.81 to 0.76 | -1.05 to 0.97 | -0.73 to 0.68 | ±2 % |

The merged netlist has 480 fewer instances a channel to draw mismatch for, so these samples
are other draws than the unmerged runs' above, and the rows that miss at ss_cold_lowrc moved
with them: iq_gain at codes 0 and 4 and iq_corner at codes 0 and 1 miss now, where codes 0
and 1 of both rows missed before through one sample. No single sample carries the misses
this time. The gain difference's sigma at code 0 is 0.033 dB at ss_cold_lowrc against 0.016
dB at tt and ff_hot_highrc, and at ss_cold the corner at code 0 reaches -2.01 %, which no
row judges. At tt the gain rows' worst ends read 0.051 to 0.069 dB over the codes against 0.047 to
0.062 dB unmerged, within what 30 samples resolve (about 13 % on a sigma). The phase at 1 MHz and
code 5 is 0.86 degrees at ff_hot_highrc.

`make iq-corners` also gave iq_wake 2.357 us at ss_cold and 1.863 us at ff_hot, and
iq_powerdown 0.102 and 0.276 uA at 85 C. At ss_cold the servo tail's Vsd falls to 10.6 mV
during the wake (tail3_vsd_min_mv), the starved tail of the design review's row 18, which no
row judges.


## The wake after a short power-down

The rewake bench at the five corners (`signoff sim signoff/reckon_servo.toml rewake`,
2026-12-21), before the power-down pull-downs of the output devices' gates (commit fd83afa)
and with them (1cabc44), in us from the second enable edge. A run follows the output for
7.5 us after that edge, so 7.5 means that it never came within 20 mV.

| corner | one clock, before / after | 0.5 us, before / after | 2 us, before / after | wake from a long power-down |
|---|---|---|---|---|
| tt | 1.82 / 1.81 | 1.99 / 2.05 | 2.04 / 2.07 | 2.12 |
| ss_cold | 7.5 / 1.87 | 7.5 / 2.30 | 7.5 / 2.33 | 2.44 |
| ff_hot | 1.72 / 1.69 | 1.80 / 1.84 | 1.82 / 1.86 | 1.87 |
| ss_cold_lowrc | 2.73 / 0.97 | 2.67 / 1.59 | 2.28 / 1.64 | 1.75 |
| ff_hot_highrc | 2.52 / 2.40 | 2.67 / 2.72 | 2.71 / 2.74 | 2.74 |

Before the change OTA3's tail kept 0.3 to 0.7 mV of Vsd at its lowest after the second edge
at ss_cold and ss_cold_lowrc, and its summing node rose to 1.12 to 1.17 V; with it the least
tail Vsd is 108 to 117 mV at ss_cold and 92 to 119 mV at ss_cold_lowrc, and the summing node
peaks at 0.67 to 0.83 V. At ss_cold with 0.5 us of power-down, a deck of the bench with the
integrator's reset switches at W/L 4/0.15 in place of 0.42/1 and no pull-downs left the
capacitors within 0.6 mV as the power-down ended and still never settled (-176 mV 6 us after
the edge).

With the pull-downs, the bench also prints what each power-down left as it ended (signoff sim
at commit 45ae2e6): OTA3's higher output gate at 3.6 to 6.5 mV after one
clock and under 0.21 mV after 0.5 us, and the integrator's differential charge as a share of
what it held when en fell:

| corner | one clock | 0.5 us | 2 us |
|---|---|---|---|
| tt | 65.3 % | 6.4 % | -0.5 % |
| ss_cold | 69.9 % | 13.1 % | -0.4 % |
| ff_hot | 59.7 % | 2.9 % | -0.4 % |
| ss_cold_lowrc | 65.2 % | 8.9 % | -0.8 % |
| ff_hot_highrc | 66.3 % | 5.7 % | -0.3 % |

`make rewake-sweep` (2026-12-21, the circuit of 1cabc44) woke the channel after other times in
power-down:

| corner | 0.2 us | 1 us | 5 us |
|---|---|---|---|
| tt | 2.07 | 2.06 | 2.06 |
| ss_cold | 2.30 | 2.31 | 2.33 |
| ff_hot | 1.88 | 1.86 | 1.86 |
| ss_cold_lowrc | 1.58 | 1.62 | 1.64 |
| ff_hot_highrc | 2.72 | 2.73 | 2.74 |

Before the change, at ss_cold, decks of the bench read 7.5 (never) after 0.2 us and 3.03 us
after 5 us. The model bench's start-up time, from a power-down-to-active run that starts at the
power-down operating point, moved by under 2 ns (1.0246 against 1.0233 us at tt, 1.0773
against 1.0757 us at ss_cold).
