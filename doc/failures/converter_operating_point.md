# Whole-converter operating point fails at ss_cold

## What failed
In the first CI run (a clean clone, 2026-12-20), the static and calibrate
benches at ss_cold stopped before their transient: gmin stepping, source
stepping and ngspice's transient operating point all failed, after about four
CPU minutes. The static bench at ff_cold failed the same way. At tt the
operating point had converged in every earlier run.

## Cause
The whole converter holds some 40 bistable circuits (comparator hold latches,
the SR latches that feed the logic, the clock generator's flip-flop), each with
a metastable solution, and more than a hundred floating switched-capacitor
nodes that only the operating point's gmin ties down. The nodesets on the
common-mode controls and residues were not enough to lead Newton's method to a
solution at every corner (see also comparator_hold_latch_op.md).

## Fix
The whole-converter benches start the transient from initial conditions
(`tran ... uic`) instead of an operating point: the bias lines at their typical
values, each stage's common-mode control and residue near its settled level,
every other node at zero. The supplies, latches and clock start up in the first
periods, before any sample that a bench reads (the static bench reads from
period 6, the calibrate bench starts calibration at period 12). Ten periods of
`benches/timing.tcl` started and ran in this way at tt, ss_cold and ff_cold;
the CPU time at tt was the same as with the operating point (7.5 against 7.4
minutes).
