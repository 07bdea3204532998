# Whole-converter transient stops at a clock edge at ff_cold

## What failed
With the transient started from initial conditions, ten periods of
`benches/timing.tcl` at ff_cold stopped at 255.012 ns, 12 ps after a clock
edge, with "timestep too small" (a step of 6e-22 s). The same deck at tt and
ss_cold ran through.

## Cause
The trapezoidal rule has no damping, so a node that is stepped hard at a clock
edge rings from one time point to the next, and Newton's method then fails at
every smaller step. Raising the iteration limit (itl4=40) stopped at the same
time point, and a tighter reltol=2e-3 stopped earlier, at 129.9 ns, which
points to the integration rule rather than to the tolerance.

## Fix
The whole-converter benches add xmu=0.4 to their options, which damps the
trapezoidal rule. Ten periods at ff_cold then ran through, in 5.2 CPU minutes
instead of about 7, since fewer time points are rejected. A tighter abstol
with chgtol also ran through, in 6.3 CPU minutes. Gear at the same reltol was
started as well and stopped unfinished, being slower; it was not judged.
