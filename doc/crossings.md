# Crossings of the ranges

The sign-off corners pair slow devices with high R and C at the cold end, and fast devices
with low R and C at the hot end. The specification's ranges also allow the other pairings,
so each block's shorter benches were run once at four crossings, outside CI:

    make crossings

which runs

    signoff sim crossings/crossings.toml loop_s1 loop_s2 loop_servo gain bw hp supply latch0 \
      --corner ss_cold_typrc,ff_hot_low,ss_cold_lowrc,ff_hot_highrc -j 4 --out build/crossings

on 2026-12-20, with stage 1 extracted from its layout (235 x 286 um) and the other leaves from their
schematics. crossings/crossings.toml is the channel's configuration with these corners added:

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold_typrc | ss | 1.62 V | -40 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_cold_lowrc | ss | 1.62 V | -40 C | low |
| ff_hot_highrc | ff | 1.98 V | 85 C | high |

Every row that these benches print is met at every crossing:

| row | limit | ss_cold_typrc | ff_hot_low | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|
| gain (dB) | -0.5 to 0.5 | -0.055 to -0.016 | -0.201 to -0.057 | -0.145 to -0.049 | -0.044 to -0.009 |
| bandwidth (MHz) | >= 2.5 | 4.17 | 3.55 | 5.05 | 2.65 |
| hp_corner (kHz) | 10 to 22 | 15.70 to 16.39 | 18.45 to 18.65 | 20.65 to 21.70 | 10.89 to 11.07 |
| i_active (mA) | <= 1.5 | 0.922 | 1.038 | 0.924 | 1.089 |
| pm_stage1 (deg) | >= 55 | 73.2 | 70.0 | 66.8 | 81.5 |
| pm_stage1_cm (deg) | >= 45 | 74.2 | 77.3 | 63.2 | 94.9 |
| pm_stage2 (deg) | >= 55 | 67.3 | 66.0 | 62.1 | 73.8 |
| pm_stage2_cm (deg) | >= 45 | 86.2 | 87.4 | 84.1 | 90.2 |
| pm_servo_acq (deg) | >= 45 | 78.6 to 82.9 | 74.2 to 81.2 | 77.2 to 82.3 | 77.6 to 82.7 |
| pm_servo_rx (deg) | >= 45 | 89.5 to 89.8 | 89.4 to 89.9 | 89.5 to 89.8 | 89.5 to 89.9 |
| pm_integrator (deg) | >= 45 | 65.8 to 70.8 | 69.1 to 75.8 | 62.4 to 68.8 | 74.5 to 78.2 |
| pm_integrator_cm (deg) | >= 45 | 89.3 to 98.2 | 96.5 to 107.4 | 89.5 to 99.3 | 93.4 to 102.5 |
| start_outputs_high (us) | <= 4 | 1.18 | 0.34 | 1.01 | 0.25 |

Both stages keep at least 62 deg of differential margin at every crossing. ss_cold_lowrc is
where both stages' margins were first missed (doc/failures.md), so it is now also a corner of
signoff/reckon_servo.toml, and every row of the channel is held there in CI. The thinnest
figures are the bandwidth at ff_hot_highrc (2.65 MHz, where the high R and C slow both
stages' feedback networks) and the receive corner at ss_cold_lowrc (21.7 kHz, where low R and
C raise fc), and both are inside their limits. The figures of the first circuit that led to
changes (stage 2 at 52.3 deg at ss_cold_lowrc, stage 1 at 54.5 deg there once extracted) are
in doc/failures.md. The loop benches' tails keep 153 mV (OTA1), 157 mV (OTA2) and 162 mV
(OTA3) at the slow crossings. Each loop_s1 run took 15 to 59 s, with four runs beside it, and the whole target 4 min 53 s.

These figures come from the design before it was resized for I/Q matching (2026-12-21).
Since then ss_cold_lowrc and ff_hot_highrc are both corners of signoff/reckon_servo.toml, so
CI holds every row of the channel there, and `make crossings` runs the other two crossings
with them. The resized design has not yet been run at ss_cold_typrc and ff_hot_low.
