Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan and who worked concrete cases through it at the worst corner.
A second reading of the plan found one more case (row 11), a second review, after the
first circuit, found rows 12 to 19, a third, of the plan for the I/Q pair and the drawn
leaves, found rows 20 to 24, and a fourth, of the built pair and its run times, found rows
25 to 32. Every fault below was fixed in the plan or in the circuit, or is planned for a
named later step of the plan's order of work; none was waived, and no limit was eased. The last column names
the bench or run that shows the fix, and doc/failures.md records what the simulations found
afterwards. The device figures in row 1 come from one-device DC runs of the kit's pfet_01v8
at ss, -40 C made for the review; the other figures in the failing cases are the reviewers'
hand calculations, not simulations kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss, -40 C, 1.62 V: with the PMOS input pairs' gates at 0.6 V there is 1.02 V for
       Vsg and the tail. pfet_01v8 needs about 0.87 V of Vsg for 12.6 uA at W/L 50/0.15
       and passes under 1 uA at L = 0.25, so a longer pair leaves the tail no room. The
       CMFB amplifiers had the same problem.
     - critical
     - Every pair at the 0.6 V level is drawn at L = 0.15, wide, in weak inversion, in its
       own n-well tied to its common source. Every CMFB compares the sensed output common
       mode, divided by two, with vcm, which carries half the input common mode (0.3 V),
       so those pairs sit near 0.3 V.
     - Every row at ss_cold; loop_s1, loop_s2 and loop_servo print tail_vsd_mv.
   * - 2
     - Acquisition ended (48 cycles) at the edge of the settling budget, and an offset left
       at the switch to receive decays with the 15 kHz corner, so a run that ends early
       takes part of it into its final value.
     - serious
     - 56-cycle acquisition that ends by 3.69 us; the final value is the receive-mode
       operating point of the same netlist; the run lasts at least 3 us past ready and
       t_wake is the last exit from the 20 mV band.
     - wake and wake0 at every corner; model_wake once the model exists.
   * - 3
     - rs_seq clocked at 16 MHz in power-down costs about 11 uA at ff, 85 C, against the
       2 uA limit.
     - serious
     - The sequencer gates the clock of everything but its enable synchroniser in
       power-down. The power-down bench is to hold rs_seq as the kit's standard cells with
       the clock running.
     - pd at 85 C (analog part now; the logic's share is listed as pending).
   * - 4
     - Each OTA's feedback closes inside its leaf, so a probe at a leaf's port measures a
       different loop.
     - serious
     - Each OTA's own output (oap/oan) is a port apart from the network node it drives
       (outp/outn, srvp/srvn); reckon_servo_core exposes both and reckon_servo joins them.
       The loop benches inject a voltage and a current (Tian) between them.
     - loop_s1, loop_s2, loop_servo: the eight pm rows.
   * - 5
     - Stage 1 driving Rf1 in parallel with a 5 k Rin2 loses most of its output stage's gain,
       and the gain budget left out the finite loop gain (about 0.7 dB at 30 dB).
     - serious
     - Rf2 = 80 k with Rin2 of 80.0 k or 20.1 k, so stage 1 sees at least 10 k a side;
       a0_db is printed by the loop benches; gain budget recomputed to 0.40 dB worst.
     - gain at every corner; a0_db in loop_s1 and loop_s2.
   * - 6
     - A 500 kHz tone present during acquisition is frozen into the integrator at the
       switch to receive and moves the measured gain by up to 0.24 dB.
     - moderate
     - The func tone starts at ready and is fitted over whole cycles with its DC and slope
       removed. The datasheet is to state the freeze.
     - function_tt, function; benches/tonefit.py and its tests.
   * - 7
     - A gain change from 3 to 4, synchronised bit by bit, can show 7 or 0 for one clock;
       a change from 5 to 6 restarts acquisition for no gain change.
     - moderate
     - Codes 6 and 7 are clamped to 5 before any comparison, a code is taken only after two
       equal synchronised samples, and g1/g2 come from the registered code.
     - rs_seq as written; the logic's own bench is pending.
   * - 8
     - With the fixed servo segment at the summing node, the closed switches sit at the
       sense node, which reaches 0.9 V when the output clips, where they turn off at
       ss_cold.
     - moderate
     - The fixed 15.92 k segment is at the sense end and every switch sits near the summing
       node at 0.6 V.
     - wake at ss_cold; offset at ff_hot.
   * - 9
     - Switch gates driven at a fixed 1.8 V against always-on Rf switches at vdd break the
       Ron cancellation at ss_cold (up to 0.35 dB at 30 dB).
     - moderate
     - Every control is buffered again on the leaf's vdd, and the benches drive the
       controls at the corner's vdd.
     - gain at ss_cold and ff_hot.
   * - 10
     - A 3-sigma estimate from 30 samples has a 13 % standard error, so a design on its
       budget fails about one run in four.
     - moderate
     - Integrator input pair of at least 12 um2 a side (sigma 3.5 mV or less) and a loaded
       gain of at least 66 dB.
     - offset, 30 fixed-seed samples at every corner.
   * - 11
     - At 0 dB, if the output stages' PMOS loads start first and lift both outputs to vdd,
       the input gates sit near 1.1 V and the PMOS pairs are off. A CMFB that acts only on
       the first-stage loads can then only stop sinking, and the amplifier latches there.
       Wake and func ran only at 30 dB, where the gates fall low enough to recover.
     - serious
     - Every CMFB drives the output stage's PMOS loads, so outputs above vcm turn those
       loads off and the outputs fall through the drivers and the resistor network until
       the pair conducts. The first-stage loads are diodes for the common mode through a
       resistive sense, so they need no loop of their own.
     - wake_code0 (wake0 at 0 dB, every corner) and start_outputs_high (latch0: both
       stages' outputs held at vdd, then released), rows of signoff/reckon_servo.toml.
   * - 12
     - In power-down the macro drew about 10 uA from the input source through the vcm sense
       and, through Rin, Rinj and the reset switches, the three CMFB dividers. The pd bench
       measured vdd alone.
     - serious
     - A switch at the foot of the vcm sense and of each divider opens in power-down. The pd
       bench adds the current from the input source to the supply's.
     - pd at every corner (85 C): the macro's share from vdd and the input pins is 1.2 to
       2.7 nA in the sign-off run of the README.
   * - 13
     - Stage 2's differential margin was 57.0 deg at ff_hot and 52.3 deg at ss, -40 C,
       1.62 V with low R and C.
     - serious
     - Larger Miller and lead capacitors; both stages hold at least 60 deg at every corner
       and crossing.
     - loop_s1 and loop_s2 at every corner; the crossing runs (doc/crossings.md), 62.1 deg
       least.
   * - 14
     - With only the en synchroniser clocked in power-down, the Liberty gives about 1.4 uA
       for the logic at ff, 85 C, over the plan's 0.8 uA.
     - serious
     - Every flop, the en synchroniser included, behind the kit's clock gate
       (sky130_fd_sc_hd__dlclkp_1), opened by the raw en or the running state; logic budget
       1.0 uA, analog 0.2 uA. The Liberty at ff_100C_1v95 gives 1.17 uA for the synthesised
       netlist and about 1.5 uA for the routed block, over that budget but inside the row.
     - pd with rs_seq as the kit's standard cells at transistor level, clock running, en
       low, at every corner (85 C); the datasheet compares its logic share with the
       Liberty.
   * - 15
     - Once the dividers open, the nodes float in power-down, and a wake bench that starts
       from the receive state no longer shows a wake from a long power-down.
     - serious
     - The wake runs start from the power-down operating point, and a receive-mode
       operating point of the same netlist, in a run of its own, gives the final value (at
       first a second channel held in receive gave it at t = 0). The 30 dB wake prints
       OTA3's least tail Vsd after the bias is up (tail3_vsd_min_mv).
     - wake, wake0 at every corner; latch0.
   * - 16
     - Rin1 from whole units misses the branch ratios, because the source's 100 ohm is part
       of each total.
     - moderate
     - Each branch's segments are cut to its own length, near one unit.
     - stage1_gain on the extracted stage 1; gain.
   * - 17
     - The noise stretch row was 29 to 44 nV/rtHz, about 80 % from stage 1's first-stage
       loads, and the layout would freeze the sizes.
     - moderate
     - Stage 1 resized before it was drawn: a 144 uA tail into an 800 um pair, loads at
       W/L 54/2. 1.026 mA in all at tt.
     - noise at every corner (stretch): 15.5 to 22.5 nV/rtHz in the sign-off run of the
       README, stage 1 extracted.
   * - 18
     - At ss_cold and 30 dB the wake showed a second excursion before it settled.
     - moderate
     - Explained, not removed. Each OTA's output common mode swings from rail to rail while
       its bias comes up, because its load gates are held at vss in power-down. The
       integrator follows stage 2, both its outputs fall to ground, and its capacitors keep
       a common-mode charge that starves OTA3's pair until about 3 us. A reset held long
       enough to cover stage 2 would cost more wake time than the excursion does; the wake
       row keeps 2 us of margin (doc/failures.md).
     - wake at ss_cold; tail3_vsd_min_mv.
   * - 19
     - The plan read as resetting only pd, acq and ready, and a code change in power-down
       as delaying ready.
     - none
     - rs_seq resets every register asynchronously, and a wake loads the synchronised code
       as pd falls, so a code changed during power-down gets the whole acquisition and
       ready comes on time.
     - seq_reset (reset with the clock running, stopped high and stopped low, x_outputs 0)
       and the seq_tb cases of a gain change during power-down, at 1 and 56 cycles.
   * - 20
     - Two channels built from the single channel's sizes differ in gain by about 0.31 dB at
       code 5 at three sigma. The kit's mismatch model gives res_high_po 2.06 % / sqrt(W L)
       on its body and 6.3 % / sqrt(W) on its head, so stage 2's single 0.35 um strips
       (0.40 to 0.86 %) and Rin1's one-segment 18 dB branch (0.71 %) dominate.
     - critical
     - Every gain-setting resistor is built for a sigma of 0.15 % or less with its heads:
       stage 1's Rin1 and Rf1 from 2.85 um segments in series and parallel (0.10 to 0.145 %),
       stage 2's from two 1.41 um segments each (0.10 %). Stage 1 was redrawn to match.
     - iq_match (iq_gain, 30 samples at tt, ss_cold_lowrc and ff_hot_highrc, in CI) with
       stage 1 extracted; stage1_gain on the redrawn layout.
   * - 21
     - The pairs run in weak inversion, so each stage's bandwidth follows its tail current,
       and the mirrors that set the tails (stage 1's 8/0.5 diode, rs_bias's 16/1 copy) give
       2 to 5 % of current mismatch: a phase difference of several degrees at 1 to 2 MHz.
     - critical
     - rs_bias's two mirrors run in strong inversion at long L (0.50 % and 0.46 % sigma);
       stage 1's mirror is at L = 3.5 and stage 2's at 1.5 with larger area, because their
       tails must stay in weak inversion for 0.15 V of Vsd at ss_cold. The row is judged at
       50 kHz, 200 kHz and 1 MHz, and 2 MHz is printed.
     - iq_match (iq_phase), which also prints each sample's tail currents.
   * - 22
     - The receive corner spans 10.9 to 21.7 kHz over the corners and crossings, a spread
       of 1.99 to 1 in a window of 2.2 to 1, so a 15 kHz nominal leaves 1.4 % at the top.
     - serious
     - The receive taps of the servo string are moved for a 14.5 kHz nominal, which leaves
       about 5 % at each edge. ff_hot_highrc, the low end, becomes a corner of the channel
       next to ss_cold_lowrc.
     - hp and bw at all five corners; servo_corner once rs_servo is drawn.
   * - 23
     - A wake run simulated a second channel only for its value at time zero, and took up
       to 313 s under a loaded sign-off. A pair, and later extracted leaves, would take
       several times that.
     - serious
     - The wake benches are command benches: a receive-mode operating point of the same
       netlist at the same corner gives the final value, and the transient holds only the
       channels under test. iq_match takes every figure of a code from one AC sweep, and
       the matching rows run in CI at three corners, the others in make iq-corners.
     - Run times of every bench in the README; the whole CI's CPU time.
   * - 24
     - Both channels of the pair would hang on one ideal supply, so a crosstalk figure
       would read the simulator's floor and a pair's wake would equal two single wakes.
     - moderate
     - The pair's benches feed vdd and vss through a package model shared by both
       channels (bond wires with decoupling), and the pair's wake has offsets of opposite
       sign on I and Q.
     - iq_wake; the crosstalk figure, printed at two package impedances.
   * - 25
     - An iq_match sample took 73 to 94 s, and ngspice's own accounting put most of it in
       building the circuit, not in solving it: the kit makes every MOS a subcircuit with
       its own model bins, and the extracted stage 1 has 536 MOS fingers, each a device of
       its own (769 kit instances a channel).
     - critical
     - Every bench simulates stage 1 from its extraction with each group of parallel
       fingers written once, as m copies of the finger with the kit's mult (make merged,
       layout/merge_fingers.tcl), through the configurations' extracted key: 56 MOS
       instances where there were 536. One run of the pair at tt with mismatch fell from
       79 s to 9 s (doc/records.md).
     - tests/test_merge_fingers.py; the records of merged against unmerged (make
       merge-compare); the README's CPU tally and CI's time.
   * - 26
     - At ss_cold_lowrc the common-mode loops hold their outputs only to 15 to 26 mV sigma
       over mismatch (stage 1's output 602 mV mean, 528 to 658 mV over 60 channels), and
       the pair's one outlier at codes 0 and 1 is a sample whose stage 1 sits at 632 mV in I
       and 528 mV in Q.
     - serious
     - The common-mode step of the plan's order of work: each CMFB with gain ahead of its
       mirrors and a larger input pair, and a row of the project's own (cm_out) on the
       macro's output common mode at mean plus and minus three sigma.
     - To come with that step: cm_out, and iq_gain and iq_corner at ss_cold_lowrc, whose
       misses stand in signoff/pending until then.
   * - 27
     - From a checkout whose path has capital letters, every co-simulated command bench
       (wake, wake0, iq_wake, model) failed: ngspice lowercases the path in a d_cosim
       model's sim_args, so Icarus could not open rs_seq's compiled file.
     - serious
     - The command benches' decks name the compiled sequencer inside the run's own folder,
       by a path that ngspice leaves alone.
     - A test that runs a short co-simulated deck, written by the benches' own deck writer,
       in a folder whose name has capitals.
   * - 28
     - The larger bias mirrors moved the 30 dB wake to 1.29 to 2.74 us (ff_hot_highrc), since
       the 10 uA reference alone charges about 9 pF of mirror gates on stage 1's bias line.
     - moderate
     - A start-up path in rs_bias that charges the bias lines fast when pd falls and lets go
       before acquisition ends, planned with the drawing of the other leaves; aim 2.0 us at
       every corner.
     - To come: wake, wake0 and iq_wake at every corner, and the power-down current with the
       path off. The wake row itself (4 us) holds today.
   * - 29
     - CI took 176.9 CPU-minutes for the channel alone on the machine that runs it, against
       the 150 that a two-core machine allows in CI's time, and the pair would add some 120
       to 260 more.
     - critical
     - The merged stage 1 (row 25); the operating points of the benches that solve several
       seeded from the first where ngspice allows it; the pair's configuration in signoff/
       with its matching rows and transients at tt, ss_cold_lowrc and ff_hot_highrc, and
       the other corners in make iq-corners; its wiring fault caught by a one-run row
       without mismatch (iq_symmetry, I less Q within 0.02 dB at every code).
     - The README's tally of bench, corners, samples and CPU, from make cpu-tally, and
       the CPU of a whole .ci/run.
   * - 30
     - A CMFB with no gain ahead of its mirrors turns each 1 % of current-ratio error into 2
       to 3 mV at the output, so area alone cannot remove the macro's 26 mV mean error at
       ss_cold_lowrc.
     - serious
     - The same common-mode step as row 26: at least 20 dB ahead of the mirrors with its own
       dominant pole and 45 degrees of margin at ss_cold_lowrc, area on the input pair, each
       stage budgeted at 10 mV mean and 6 mV sigma.
     - To come: cm_out with each stage's figure printed, and the phase margin of every
       common-mode loop.
   * - 31
     - A merge keyed on pin order swaps ad and as, because fingers alternate drain and
       source, and one that keeps a single finger's junction loses about 0.3 pF at stage
       1's tail. Neither an operating point nor signoff's capacitance rule sees either.
     - serious
     - Junction areas and perimeters are summed by net and shared over the copies, only
       fingers with every parameter equal merge, and the merge keeps the finger's width.
       Summing W into one wide device was tried first and moved the corners' operating
       point by up to 1.7 mV, because the kit's corner shift of Vth has a factor in the
       instance's w (doc/failures.md).
     - tests/test_merge_fingers.py (both orientations, three fingers, a pair in series,
       unequal widths and lengths, garbled lines); the record of loop_s1, loop_s2, bw,
       noise and the operating points, merged against unmerged, at both crossing corners.
   * - 32
     - The plan put the pair back in CI before the cause of its misses at ss_cold_lowrc was
       fixed, and one step held the merge, three CMFB redesigns, a redrawn stage 1, the
       checkout path and a start-up circuit.
     - serious
     - The order of work is split into three steps: the simulation cost with the pair back
       in CI, then the common mode with stage 1 redrawn, then the start-up path and the
       other leaves drawn.
     - The plan's order of work.
   * - 33
     - ss_cold, 30 dB: 0.5 us of power-down after receive left OTA3's output-device gates
       charged, and the next wake starved OTA3 past 4 us.
     - serious
     - Every OTA's output-device gates pulled to vss in power-down.
     - rewake rows, every corner.
