# Whole converter stopped at start-up at ss_hot after the latch delay line

## What failed
With the latch delay line added to the clock generator
(calibration_gain_ss_cold.md), the whole converter with its logic, started
from initial conditions for a run of 1.36 us at ss_hot, stopped 2.39 ns into
the transient with "timestep too small" and no node named. The same deck with
the earlier clock generator, and the same deck stopped at 30 ns, ran through.

## Cause
Every clock-generator node started at zero, so both phase generators, their
long-L delay lines and the latch drivers settled together in the first
nanoseconds, and the added delay line lengthened that settling. The step
control of the trapezoidal rule at reltol=5e-3 failed in it. The first steps
depend on the stop time, which is why the 30 ns run passed, and every
whole-converter bench (10, 46 and 90 periods) takes the same first step as the
failing run.

## Fix
converter::initial starts the clock generator in the state it holds with clk
low: p2, p2e and lat1 high, p1, p1e and lat2 low, and every inverter of both
phase generators at the level that follows. The 29-period deck of the
stage-3 bench with `--whole` then passed its first 55 ns at tt, ss_hot,
ss_cold and ff_cold, and again at ss_hot and ff_cold with the static bench's
first input (runs by hand, cut after 50 s, schematic). Its whole run at
ss_hot then gave exact stage-3 weights. The static and calibrate benches
have not been run with this start.
