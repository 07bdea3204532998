.. ------------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their cover
.. ------------------------------------------------------------------------------

=======================
bripipe design review
=======================

1. Result
=========

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. Every fault below was shown by a concrete
case, worked by reading and arithmetic, and the plan was changed before the
circuits were drawn. No limit was eased. The table gives each case, its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An MDAC whose Cf does not sample the input has a gain of 1. With
       vin = +0.20 V and D = +1 the residue is -0.30 V instead of -0.10 V, so
       codes are off by tens of LSB. Halving Cf restores the gain but drops
       beta to 0.27 and misses the 22 ns settling row.
     - serious
     - Every stage is a flip-around MDAC. Cf samples the input with Cs_a and
       Cs_b and is flipped around the OTA, so the gain is 2 and beta is
       about 0.43.
     - raw_codes at every corner; the stage gain printed by mdac1_settle
       (2 within 1 %)
   * - R2
     - A triode-pair comparator loses its refn device at Vgs = 0.30 V, so the
       trip point moves from about 75 mV (tt) to 170 mV (ss_cold) against
       125 mV, a spread larger than the 70 mV row before any mismatch.
     - serious
     - The threshold is a capacitor ratio (24 fF input, 6 fF reference
       capacitor), the latch-side plates are reset to about 0.75 V, and the
       comparator capacitors are counted in the previous stage's load.
     - threshold_high and threshold_low, 30 mismatch samples at each of the
       four corners
   * - R3
     - Each weight is the difference of two back-end codes, and a noiseless
       transient returns the same code every time. Behind a +-Vref/2 residue
       the chain ends on the flash's middle threshold, so a weight such as
       W_2 = 31.87 LSB reads 31.00 and codes land 1.16 LSB off.
     - serious
     - Four configurations (Z, A, B, C), each converted four times while the
       flash thresholds step through -3/8, -1/8, +1/8 and +3/8 LSB. The four
       codes are summed, which gives each weight to a quarter LSB.
     - calibrated_codes_typical, calibrated_codes,
       calibrated_codes_mismatch; the logic's known-answer test
       (make test-logic), which recovers W_2 = 31.87 LSB to a quarter LSB
   * - R4
     - The switched-capacitor CMFB node has no DC path, so the transient
       starts as if from a rail. A loop that just meets its row is still
       about 0.28 V off after four periods, and W_3 is measured with a PMOS
       load out of saturation.
     - serious
     - The common-mode loop settles within 10 periods from either rail, the
       calibrate bench spends 12 periods before cal_start, and the datasheet
       asks for 1 us of running clock before cal_start.
     - cm_startup (mdac1_cmfb, which also prints the periods to settle within
       20 mV); the common-mode error at cal_start printed by calibrate
   * - R5
     - One hundred periods at the assumed rate just fill the bench time-out,
       and the CI load exceeded its budget.
     - serious
     - A whole-converter transient was timed first (make timing: 14.6 CPU
       minutes per simulated microsecond at tt, three times the budget; the
       design was kept). Calibrate takes 87 periods and static 46, each
       bench's time-out is twice its measured run, and circuit faults aim at
       block benches only.
     - make timing; cpu_minutes_per_us printed by the static and calibrate
       benches; the README's results; the elapsed time printed by .ci/run
   * - R6
     - With a fixed bias current gm falls by a quarter from -20 C to 85 C. At
       ss_hot the time constant is about 3.2 ns and the error after 22 ns is
       0.55 % against 0.2 %.
     - serious
     - The settling budget is set at ss_hot and includes the decision time,
       so tau must stay below 2.36 ns there.
     - settling at ss_hot, on the schematic and later on the extracted layout
   * - R7
     - With stage 1 held in its amplify phase, the summing nodes and the CMFB
       node see only capacitors and off switches, so .ac would measure a
       railed amplifier.
     - serious
     - A transient settles the amplify phase, the floating nodes are held at
       those values through very large inductors, and the loops are broken
       with Tian probes.
     - phase_margin and cm_phase_margin; every loop bench prints how far its
       .ac bias points lie from the settled transient, and the loop_bias_shift
       rows hold that to 1 mV

2. Second review
================

A second reading of the plan and the specification gave two more cases. Both
held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The settling bench can leave out the decision delay. With a steady
       input the SR latch already holds the right decision when the amplify
       phase starts. In use, -0.475 V followed by +0.15 V drives the output
       the wrong way for 1.5 ns.
     - serious
     - The DAC lines are taken from the StrongARM outputs, which are both low
       in reset, so a stale decision never reaches the DAC. The SR latch only
       feeds the logic. mdac1_settle precedes every measured sample with one
       of the opposite decision and measures +-0.475 V and +-0.15 V, and
       reports the worst error.
     - settling (mdac1_settle)
   * - S2
     - With the tester's force pin active, dec carries the comparators'
       decision and not the forced one, so bripipe_correct gives 89 where
       153 is right.
     - moderate
     - The forced value is selected in the control register, applied with
       force1, and given to bripipe_correct as well; the logic bench checks
       all three values.
     - logic_bench (the forced values on DC levels, code 153 with +1 among
       them); the planted logic fault forces one period early

3. Third review
===============

The landing with every block on transistors was read again: netlists,
benches and logic, with short runs at tt. The cases below were found, and
each was closed or stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The comparator bench fed the latch-side reset level from an ideal
       0.75 V source through 1 kohm and the phases from pulse sources. In the
       converter the reset level comes from two stacked NMOS diodes in the
       bias cell, which move with process, temperature and supply, and the
       phases from the clock generator.
     - moderate
     - The bench takes the bias cell with its 10 uA reference and the clock
       generator from a 50 ohm clock source, and loads the reset node with the
       reset switches and latch-side capacitance of the converter's other 13
       comparators.
     - threshold_high and threshold_low, 30 mismatch samples at each of the
       four corners
   * - T2
     - mdac1_loop broke the loops with the residue at zero. At full residue
       (outputs near 0.80 V at 1.08 V) the PMOS cascode loads are close to
       triode and the poles move.
     - moderate
     - The bench settles a second amplify phase at D = +1 with a residue of
       about 0.55 V and reports the smaller margin of the two.
     - phase_margin, phase_margin_stretch and cm_phase_margin
   * - T3
     - No bench showed the two gain-boost loops of each OTA stable. Broken at
       the cascode gate, they had 59.7 to 63.9 degrees, with the booster's
       mirror pole near 100 MHz at the crossover.
     - serious
     - The booster mirrors are shortened to L = 1 um at the same W/L, and
       every booster loop is broken at its cascode gate in the loop benches.
       A 500 ns amplify phase shows that no slow doublet remains.
     - booster_phase_margin and the booster rows of stages 2 to 6;
       settling_tail
   * - T4
     - The differential and common-mode loops of the OTAs of stages 2 to 6
       were shown stable by no run.
     - moderate
     - stage2_loop, stage3_loop and stage6_loop break the loops of stage 2,
       stage 3 (whose amplifier stages 4 and 5 share) and stage 6 with the
       flash as its load, at zero and full residue.
     - the stage2, stage3 and stage6 rows of signoff/bripipe.toml
   * - T5
     - The supply-ripple row is met with the coefficients at their reset
       values, while the specification asks for coefficients loaded.
     - moderate
     - The static bench shifts a set of coefficients unlike the reset values
       through the scan chain with the clock held, and fails unless the
       logic's codes are those that the loaded set gives.
     - supply_ripple and model_agreement, with the coefficients loaded
       through the chain
   * - T6
     - After calibration at ss_cold the codes stepped by 15 instead of 16
       (11 to 237 for 8 to 248), a gain 6 % low that the endpoint fit hid.
       The comparators latched 0.2 ns after the phases rose, while plates
       that go to refn through NMOS were still at their sampled level, so a
       latch decided inputs far from its threshold the wrong way. Stage 4 read
       every B residue of stage 3 as 0, and stage 3's weights read 60 and 61
       quarter LSB. The flash dither and the simulator's reltol were cleared.
     - serious
     - The clock generator delays each latch clock by a second long-L delay
       line, to 0.60 ns after its phase at tt and 0.75 ns at ss_cold.
     - calibrated_gain (own row, 3 %); make stage3-cal, which prints stage
       3's codes and weights through the whole converter
   * - T7
     - The CI run took 104.7 of its 120 minutes, with no room for the model,
       the chain and the flow. Seven static runs and seven calibrate runs
       filled the eight cores in two waves.
     - serious
     - Calibration uses configurations A, B and C (the offset is the mean of
       B and C) without an idle slot, and cal_busy covers the calibration
       samples only. The calibrate bench runs 66 periods in place of 90 and
       the static bench 45 in place of 46. Stages 4 to 6 drop their
       calibration switching, 156 of the 1,639 transistors. signoff runs with
       16 workers, so the whole-converter runs start together.
     - the elapsed time printed by .ci/run; cpu_minutes_per_us of static and
       calibrate in the README. The CI run of commit f9f1952 on a clean clone
       took 83 min 37 s, with stage 1 extracted and the clock edges in
       segments (case T9): over the aim of 80 minutes, inside the limit of 95.
   * - T8
     - With exact coefficients the 16 code centres can still be up to about
       1.5 LSB off after an endpoint fit. The back end resolves 1 LSB, the
       fractional weights shift each segment's code grid, and the final
       rounding adds up to half an LSB. The calibrated rows of 1 LSB at tt
       and in the mismatch samples have little margin for this reason, not
       because of the calibration's own error.
     - moderate
     - None within six 1.5-bit stages and a 2-bit flash, which the
       specification fixes. The calibration's own error is held below a
       quarter LSB instead, shown by the logic's known-answer test.
     - make test-logic (own error 0.23 and 0.15 LSB, code centres 1.07 and
       1.27 LSB in its two error sets); calibrated_codes_typical and
       calibrated_codes_mismatch
   * - T9
     - With the latch delay line in the clock generator, the whole-converter
       runs at ff_cold stopped 0.15 to 0.26 ns into a rising clock edge with
       a collapsed time step, and the CI run of commit 368d6b8 failed on
       them. The pulse source's edge let the step grow to 0.14 ns, the
       receiver's first inverter switched inside one step, and Newton's
       method drove its output to NaN, from which the OSDI transistor
       models do not recover.
     - serious
     - The whole-converter benches write each 0.5 ns clock edge as four
       straight segments, the same waveform with a break point every
       0.125 ns (doc/failures/converter_clock_receiver_nan.md).
     - raw_codes, calibrated_codes and power at ff_cold; clock-source in
       tests/converter.test
   * - T10
     - The CI run of commit 8e0c89f took 123.9 minutes against the limit of
       120, with the figures of a run of 85 minutes, on a machine that gave
       about a third less per core.
     - serious
     - The whole-converter transients factor with KLU, a static mismatch
       sample converts its inputs once, clean, mdac1_cmfb runs both rail
       starts at once, and the tests and signoff/mdac1.toml run beside the
       converter's sign-off. A looser charge tolerance moved the calibrated
       codes and was not taken (doc/failures/ci_time_slow_host.md).
     - the elapsed time printed by .ci/run; ci_time_aim in signoff/pending
