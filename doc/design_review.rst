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
     - not built yet (scan chain and force1), listed in signoff/pending
