# Whole-converter runs stopped with a collapsed time step

## What failed
Two changes meant to shorten the whole-converter runs each stopped runs with
"Timestep too small" and a last step of one eighth of ngspice's smallest
step.

- A 5 ns step limit on `tran` (a tenth off ten periods at tt) stopped the
  static bench at tt at 1.50475 us and the calibrate bench at tt at
  2.30475 us, both on a rising edge of the clock source. With the clock
  moved half a picosecond off the picosecond grid, the static bench at tt ran
  through, but the calibrate bench at ss_cold and the static bench at ff_cold
  stopped. The last step was 6.25e-21 s.
- `set xtrtol=7`, which keeps ngspice's usual trtol where it otherwise cuts
  trtol to 1 for any XSPICE device (half the run time in ten periods at tt),
  stopped the static and calibrate benches at tt and ss_cold and the static
  bench at ff_cold within 0.3 to 1.8 us, most of them 1 to 3 ns after a
  rising edge of p2, with a last step of 6.25e-22 s. Gear integration in
  place of the trapezoidal rule stopped the static bench at ss_cold in the
  same way, and trtol 2 stopped the static bench at ff_cold at 330 ns.

## Cause
ngspice's smallest step is 1e-11 of the step limit (5e-21 s for the 0.5 ns
print step), and a run stops when Newton's method still fails at a step of
an eighth of that. With trtol above 1 the failures sit where the odd stages'
latches decide and their decisions cross into the logic's bridges, and neither
the integration rule nor its damping (xmu=0.3 stopped one run earlier)
changes that. ngspice cuts trtol to 1 for XSPICE devices for this reason. The
5 ns limit fails through the higher floor alone: the old settings came down to
6.25e-21 s at the same kind of event and went on.

## Fix
The whole-converter benches keep the 0.5 ns limit, ngspice's trtol of 1 and
the damped trapezoidal rule. The time saved elsewhere (fewer periods, stages 4
to 6 without calibration switching) and the packing of the CI run
(doc/failures/whole_converter_run_time.md) make up for it.
