# reckon-servo datasheet

reckon-servo is one I channel of a receive baseband gain macro for a duty-cycled zero-IF
radio on SKY130 (sky130A). It amplifies the mixer's differential output by 0 to 30 dB in
6 dB steps and removes the mixer's DC offset with a servo loop whose high-pass corner does not
move with the gain. Its sequencer, rs_seq, brings the channel from power-down to a settled,
offset-free output in under 3 us at every corner, so the radio can sleep between short
bursts.

The channel has two resistive-feedback stages (0 to 18 dB in 6 dB steps, then 0 or 12 dB)
and an active-RC integrator that senses the second stage's output and injects current
through fixed resistors Rinj into the first stage's virtual grounds. The servo loop gain is
A2 Rf1 / (s Rinj R C) whatever the first stage's code, so the integrator's input resistor R
switches with the second stage's code and the corner stays at the same frequency. R also
switches between a 500 kHz corner while the channel acquires its offset and a 14.5 kHz corner
in receive. Only R switches, so the integrator keeps its charge through every change. The
technique follows the DC offset cancellation loop with a constant high-pass pole in "A
direct-conversion WLAN transceiver baseband with DC offset compensation and carrier leakage
reduction" (section 2.2).

## Pins

The IP is the analog macro reckon_servo and its sequencer rs_seq. In a product the two sit
side by side on one 1.8 V supply, and rs_seq's outputs drive the macro's control pins
directly (the pd bench joins them so).

| pin | block | direction | description |
|---|---|---|---|
| vdd, vss | both | supply | 1.62 to 1.98 V |
| iref | reckon_servo | current | bias reference, 10 uA drawn out of the pin to vss by the host |
| inp, inn | reckon_servo | input | differential input, 0.6 V common mode |
| outp, outn | reckon_servo | output | differential output, 0.6 V common mode |
| pd | both | rs_seq out, macro in | power-down, high active |
| acq | both | rs_seq out, macro in | servo in acquisition (500 kHz corner), high active |
| g1_0 .. g1_3 | both | rs_seq out, macro in | stage 1 gain, one-hot 0, 6, 12, 18 dB |
| g2 | both | rs_seq out, macro in | stage 2 at 12 dB |
| clk | rs_seq | input | 16 MHz clock |
| rst_n | rs_seq | input | asynchronous reset, low active |
| en | rs_seq | input | channel enable, asynchronous |
| gain[2:0] | rs_seq | input | gain code 0 to 5 (6 and 7 are taken as 5), asynchronous |
| acq_cycles[7:0] | rs_seq | input | acquisition length in clocks (0 is taken as 1), held still while the channel runs |
| ready | rs_seq | output | acquisition has run its programmed count and the channel is in receive |

Every control input of the macro is buffered again inside its leaf on the analog vdd, so a
control driven from a 1.8 V domain sets every switch gate at the macro's own supply.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current | 10 uA |
| input common mode | 0.6 V |
| source impedance | 100 ohm each side, part of the first input resistor |
| load | 1 pF each output, to vss |
| clock | 16 MHz, 50 % duty cycle |
| acquisition | 56 clocks (3.5 us) in every figure below |

## Gain codes

| code | gain | stage 1 | stage 2 | g1 | g2 | integrator R, acquisition | R, receive |
|---|---|---|---|---|---|---|---|
| 0 | 0 dB | 0 dB | 0 dB | 0001 | 0 | 15.92 k | 530.5 k |
| 1 | 6 dB | 6 dB | 0 dB | 0010 | 0 | 15.92 k | 530.5 k |
| 2 | 12 dB | 12 dB | 0 dB | 0100 | 0 | 15.92 k | 530.5 k |
| 3 | 18 dB | 18 dB | 0 dB | 1000 | 0 | 15.92 k | 530.5 k |
| 4 | 24 dB | 12 dB | 12 dB | 0100 | 1 | 63.37 k | 2.112 M |
| 5 | 30 dB | 18 dB | 12 dB | 1000 | 1 | 63.37 k | 2.112 M |

The nominal gain is exactly 6 dB per code. Rf1 is 20 k, Rinj 40 k, Rf2 80 k and C 10 pF
on each side.

## Operation

While rst_n is low, or en is low, the macro is powered down (pd high, acq high, ready low)
and every flop of rs_seq sits behind the kit's clock gate, so only the gate's own clock pin
toggles. A rising en is synchronised by two flops. Two clocks later pd falls, with the gain
lines already set to the synchronised code, and the servo acquires for acq_cycles clocks
with its 500 kHz corner. Then acq falls and ready rises. With 56 cycles, ready comes
3.637 us after en at every corner.

A new gain code is taken once two successive synchronised samples agree. A code taken while
the channel runs moves g1 and g2, raises acq, lowers ready and restarts the count, so every
code gets its whole acquisition. Codes 6 and 7 are clamped to 5 before the comparison, so a
change between 5, 6 and 7 restarts nothing. A falling en returns the macro to power-down at
the next clock edge after it is synchronised, and an en that stays low for a single clock
gives a single clock of power-down.

In power-down the gates of every amplifier's output devices are pulled to vss within a clock,
and switches across the integrator's capacitors discharge them with a time constant of 0.14
to 0.25 us over the corners. After 2 us of power-down the integrator keeps under 1 % of its
charge, so the wake that follows starts where a long power-down leaves the channel. A
shorter power-down leaves the integrator part of the offset that it had acquired, as a gain
change does, and the acquisition after the wake removes the rest. For example, one clock of
power-down leaves 60 to 70 % of the charge and 0.5 us leaves 3 to 13 %. The wake meets the
same 4 us limit after one clock, 0.5 us or 2 us of power-down as after a long one (see
Electrical characteristics). These figures come from the rewake bench at commit 45ae2e6
(`signoff sim`, five corners), which prints OTA3's output gates as each power-down ends
(under 7 mV after one clock) and the share of the integrator's charge left then. The time
constant follows from the share left after 0.5 us.

rst_n is asynchronous in both edges, so it must be released while en is low.

Note that an in-band signal present at the switch to receive is frozen into the integrator.
The acquisition corner sits at 500 kHz, so the servo follows a tone near it, and the switch
to receive keeps what it held as an offset that the 14.5 kHz receive corner removes slowly
(a time constant of about 10 us at 30 dB). The model's gain sweeps show it: with a 5 mV,
200 kHz tone present, a change to code 5 settles into 20 mV only after 16 to 24 us. The
radio should keep its input quiet, or its tone well above 500 kHz, until ready rises.

## Using the model

model/rs_model.sv is a timed real-number SystemVerilog model of the channel for system
simulation. Its ports are pd, acq, g1[3:0] and g2 from rs_seq, the differential input vin
and the differential output vout, both as real voltages. Each stage is a gain and a pole per
code with slew and limiting, the servo is an integrator with its R C per mode and g2, and
after pd falls the output holds its power-down level for the measured start-up time.
Parameters are read at time zero from the file named by the plusarg +model_params=FILE, and
without it the model runs with the nominal values of the design equations. For example, to
run it with rs_seq in Icarus:

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s my_top -o sim.vvp my_top.sv \
      model/rs_model.sv rtl/rs_seq.sv $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
      $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
    vvp -n sim.vvp +model_params=build/model/spec/model/tt/model_params.txt

`make model` writes the parameter files of tt, ss_cold and ff_hot from block simulations of
the leaves (stage 1 extracted), and the sign-off's model bench writes one at every corner
and compares the model's wake with the transistors'. The model predicts the settling after
the start-up. Through the start-up (0.97 to 1.22 us after pd falls over the five corners, the
model bench in the sign-off run at 1cabc44) its
output sits at the power-down level, where the transistors' outputs swing by up to 0.9 V, and
the start-up time comes from a 30 dB run, so the model shows no wake transient at the low
codes. The model also resets its integrator at once when pd rises, where the transistors'
reset takes 0.14 to 0.25 us (see Operation), so after a power-down shorter than about 2 us
it starts its wake from the state of a long one. The long records on the model (1 ms receive
bursts and gain sweeps) are in the model's records document.

## Electrical characteristics

Every figure below comes from the sign-off run `signoff run signoff/reckon_servo.toml` at
commit 1cabc44 (2026-12-21), which ended SIGNOFF PASS. Stage 1 is simulated from its extracted
layout (Magic, wiring capacitance) and rs_bias, rs_stage2 and rs_servo from their schematics,
with junction areas and the estimated wire loads between the leaves. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot
(ff, 1.98 V, 85 C, low R and C), ss_cold_lowrc (ss, 1.62 V, -40 C, low R and C) and
ff_hot_highrc (ff, 1.98 V, 85 C, high R and C). Min and max are taken over the five corners
and, where a row prints one value per code or mode, over those too. Typ is tt. The offset is
the mean less and plus three sigma of 30 fixed-seed mismatch samples at tt, ss_cold and
ff_hot. "Transistors" in the last column means the whole channel at transistor level with
stage 1 extracted and the other leaves schematic.

| parameter | conditions | min | typ | max | limit | unit | from |
|---|---|---|---|---|---|---|---|
| gain error | 200 kHz, each code, less 6 dB x code | -0.205 | -0.058 to -0.022 | 0.018 | -0.5 to 0.5 | dB | transistors |
| bandwidth | -3 dB, 30 dB | 2.72 | 3.82 | 5.67 | >= 2.5 | MHz | transistors |
| receive high-pass corner | each code | 10.47 | 14.47 to 14.67 | 21.09 | 10 to 22 | kHz | transistors |
| wake-up time | en to within 20 mV, 30 dB, 30 mV offset | 1.747 | 2.121 | 2.735 | <= 4 | us | transistors, rs_seq co-simulated |
| wake-up time | as above, 0 dB | 1.170 | 1.294 | 1.606 | <= 4 | us | transistors, rs_seq co-simulated |
| wake-up time after a short power-down | as at 30 dB, en low for one clock, 0.5 us or 2 us after running in receive | 0.968 | 1.806 to 2.066 | 2.736 | <= 4 | us | transistors, rs_seq co-simulated |
| recovery from outputs at vdd | 0 dB, both stages forced high, released | 0.186 | 0.470 | 1.163 | <= 4 | us | transistors |
| receive output offset | 30 dB, 30 mV input offset | -7.99 | -7.99 to 8.99 | 9.43 | -20 to 20 | mV | transistors, mismatch |
| input offset range | 30 dB, output within 20 mV | +-94.9 | +-99.6 | +-107.8 | at least +-30 | mV | transistors |
| gain with a tone after wake-up | 500 kHz from ready, 30 dB | -0.234 | -0.092 | -0.018 | -0.5 to 0.5 | dB | transistors, rs_seq co-simulated |
| active current | receive, 30 dB, reference excluded | | 1.002 | | <= 1.5 (tt) | mA | transistors |
| power-down current | 85 C, vdd, input pins and rs_seq | 0.100 | 0.138 | 0.278 | <= 2 | uA | transistors, rs_seq as kit cells |
| phase margin, stage 1 | differential, 0 dB | 60.6 | 67.5 | 74.4 | >= 55 | deg | transistors |
| phase margin, stage 1 CMFB | | 85.7 | 100.4 | 102.5 | >= 45 | deg | transistors |
| phase margin, stage 2 | differential, 0 dB | 61.1 | 66.7 | 71.2 | >= 55 | deg | transistors |
| phase margin, stage 2 CMFB | | 83.3 | 87.4 | 90.1 | >= 45 | deg | transistors |
| phase margin, servo loop | acquisition, 0 and 30 dB | 74.5 | 77.6 to 83.0 | 83.9 | >= 45 | deg | transistors |
| phase margin, servo loop | receive, 0 and 30 dB | 89.5 | 89.5 to 89.9 | 89.9 | >= 45 | deg | transistors |
| phase margin, integrator | differential, acquisition R | 62.1 | 69.0 to 73.9 | 78.1 | >= 45 | deg | transistors |
| phase margin, integrator CMFB | | 89.6 | 91.0 to 100.9 | 105.3 | >= 45 | deg | transistors |
| input noise | 1 MHz, 30 dB, estimated from .noise | 15.3 | 19.6 | 24.2 | <= 25 (stretch) | nV/rtHz | transistors |
| HD3 | 0.8 Vpp differential output, 30 dB | -97.5 | -93.4 | -81.2 | <= -50 (stretch) | dBc | transistors |
| model against transistors | wake-up time at 30 dB | -3.31 | -0.24 | -0.24 | -10 to 10 | % | model against transistors |

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The wake-up at 0 dB, the wake-up after a short
power-down and the recovery with the outputs at vdd are the project's own rows, and so is the
input offset range, which is at least the 30 mV that every bench applies. The wake after a
short power-down is the rewake bench, which runs the channel in receive, takes en low at 6 us
and wakes it again. Outside CI, `make rewake-sweep` gave 1.58 to 2.74 us over the corners
after 0.2 us, 1 us and 5 us of power-down (doc/records.md).

The sequencer's own figures come from the same run, and are unchanged since the sign-off run of
1af2161.

| parameter | value | limit | from |
|---|---|---|---|
| logic testbench, failed checks | 0 of 39794 | 0 | rs_seq and the model in Icarus |
| outputs unknown after reset (clock running, stopped high, stopped low) | 0 | 0 | rs_seq in Icarus |
| setup slack, slow corner (ss_100C_1v60), 5 % derate | 5.92 ns | >= 0 | routed by the kit's OpenROAD flow |
| hold slack, slow corner | 0.658 ns | >= 0 | routed |
| setup slack, fast corner (ff_n40C_1v95), 5 % derate | 8.81 ns | >= 0 | routed |
| hold slack, fast corner | 0.140 ns | >= 0 | routed |
| routing violations | 0 | 0 | routed |

The flow times the clock at 20 MHz, so each path between registers keeps 12.5 ns beyond the
16 MHz that it runs at. The setup slack is set by the 10 ns bound on the asynchronous inputs
(en, gain, rst_n, acq_cycles) to their first register or to the clock gate.

## Curves

Receive gain against frequency at each code (tt, from the hp bench's sweeps):

![gain against frequency](img/gain_vs_frequency.png)

The receive high-pass corner at each code over the corners. It moves with the corner, because
it follows res_high_po and the MIM capacitors, but not with the code:

![high-pass corner](img/hp_corner.png)

The wake-up at 30 dB from power-down with a 30 mV input offset, at tt, ss_cold and ff_hot
(the wake bench, rs_seq co-simulated). The output swings toward the amplified offset while
the stages come up and the servo starts, then settles with the acquisition corner. At
ss_cold the stages come up later and the output shows a first step near 0.4 us:

![wake-up](img/wake_30db.png)

Made by `make plots` from the run above.

## Power-down

In power-down every bias is off, every switch that could hold a resistive path from an input
pin or vdd to vss is open, and rs_seq's flops sit behind the kit's clock gate
(sky130_fd_sc_hd__dlclkp_1), so only the gate's own clock pin toggles. The pd bench measures
the whole at 85 C with the 16 MHz clock running and en low, and rs_seq simulated at
transistor level from the kit's cell netlists of its Yosys netlist.

| share | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|
| macro, from vdd | 0.32 nA | 0.26 nA | 0.50 nA | 0.26 nA |
| macro, from the input pins | 1.23 nA | 0.94 nA | 1.73 nA | 0.94 nA |
| rs_seq | 136.5 nA | 99.1 nA | 275.4 nA | 99.0 nA |
| whole (i_pd_ua) | 138.0 nA | 100.3 nA | 277.6 nA | 100.2 nA |

Between clock edges rs_seq draws only 1.2 to 13.5 nA in that bench, so nearly all of its share
is the clock gate's clock pin. The kit's cell netlists carry no junction areas, and their
leakage at ff, 100 C reads about 30 times lower in ngspice than in the kit's Liberty (for
inv_1, 0.48 nW against 14.6 nW), so the transistor-level figure is low. The Liberty at
ff_100C_1v95, 1.95 V and 16 MHz gives these figures for the same logic:

| netlist | cells | leakage | clock gate's clock pin | logic in all |
|---|---|---|---|---|
| Yosys, as the pd bench simulates it | 103 | 0.760 uA | 0.412 uA (50.3 fJ a cycle at 0.6 ns edges) | 1.172 uA |
| routed by the flow, with 20 port buffers and the clock tree | 147 | 1.078 uA | 0.412 uA | 1.491 uA |

With the routed block's Liberty figure and the macro's 2.2 nA, power-down takes at most about
1.5 uA at 85 C, inside the 2 uA limit. Each figure is averaged over two whole clock periods
after the reset has been released, so it does not depend on how the run reached its
operating point.

## Layout

Stage 1 with its resistor arrays is drawn in Magic by one script (layout/rs_stage1.tcl) from
the kit's device generators. It is 232 x 300 um (`make layout` at commit 1cabc44), DRC-clean,
LVS-matched in netgen and extracted for every bench. Its own sign-off
(`signoff run signoff/rs_stage1.toml` at 1cabc44, 2026-12-21) ended SIGNOFF PASS, with the
extracted stage's gain within 0.23 dB at each code (worst -0.224 dB at 18 dB, ff_hot) and the
planted Rin1 fault caught by LVS.

The input pair is an ABBA/BAAB common-centroid quad with dummies in one n-well. Rin1 and Rf1
are sized for I/Q gain matching and share one row of 2.85 um poly bars near 42 um long, each
branch cut to its own length so that the gain stays exact with the source's 100 ohm. Rf1 sits
between the 6 and 12 dB branches, p and n bars alternate, and a dummy bar closes each end.
Rinj keeps its four 1.41 x 42.2 um segments. The sigmas below are hand calculations from the
kit's mismatch model (heads counted), not simulations.

| resistor | segments (series x parallel) | sigma |
|---|---|---|
| Rf1, 20 k | 4 x 1 | 0.10 % |
| Rin1 0 dB | 4 x 1 | 0.10 % |
| Rin1 6 dB | 2 x 1 | 0.14 % |
| Rin1 12 dB | 2 x 2 | 0.10 % |
| Rin1 18 dB | 1 x 2 | 0.145 % |
| Rf1 / Rinj | | 0.17 % |

The tail's mirror is at L = 2 um (diode 32 um, tail 430.2 um, so the current is 133 uA at tt
as before). At L = 3.5 um it matched better, but its gates took the 10 uA from rs_bias about a
microsecond to charge in every wake. The spread of the tail current from rs_bias's reference
copy to the tail's gate is 1.0 % (one sigma, tail probes of iq_match at tt, 30 samples of
the pair, sign-off run at 1cabc44). The tail is drawn in two halves of 23.9 um fingers on either side of the
common-mode strip's channel, with the diode beside the upper half. The two power-down
pull-downs of the output devices' gates sit beside the first-stage loads, on the same nets.

![rs_stage1 layout](img/rs_stage1_layout.png)

The cell is larger than the 200 x 200 um of the floorplan, because each strip's wiring
channel (one metal2 track a net) takes about 40 % of its height. The tail and its diode sit
in the common-mode strip rather than beside the pair, because the input strip has no room for
them next to the resistor row. The cascodes are single devices rather than a
common-centroid quad, three MIM capacitors (Cx, Cs3/Cs4 and Cv) sit beside devices rather
than over them, and the common-mode strip is placed under the others rather than at the far
side. Only stage 1 is drawn. rs_bias, rs_stage2 and rs_servo are simulated from their
schematics, and rs_seq is placed and routed by the flow as a block of its own.

## Limitations

- At the slow corners and 30 dB the integrator's amplifier is starved for a while after a
  wake. Each OTA's output common mode swings from rail to rail while its bias comes up, the
  integrator follows stage 2 with both its outputs near ground, and its capacitors keep a
  common-mode charge that holds OTA3's tail near zero Vsd (the wake bench prints a least tail
  Vsd of 22 mV at ss_cold, 456 mV at tt). The wake at ss_cold still settles in 2.44 us,
  1.56 us inside the limit.
- A signal present at the end of acquisition is frozen into the integrator (see Operation).
- The I/Q pair (reckon_servo_iq) and its matching figures are not yet in this datasheet. The
  README gives them, and doc/records.md the runs behind them.
