# Comparator bench without an operating point at ss_cold

## What failed
In the CI run on a clean clone of commit 2280d05 (2026-12-20), the
comparator bench at ss_cold gave no figures in mismatch samples 1, 5 and 19
of 30. Every `tran` of those samples began with "Transient op failed,
timestep too small" after gmin and source stepping had failed, so each
measure failed and the bench printed "38 measures failed". The other 27
samples at ss_cold, and all samples at the other three corners, ran.

## Cause
The comparator bench has taken the clock generator from a 50 ohm clock
source since the third review, and solves an operating point before each of
its ten runs, with clk high. The clock generator's two phases hold each
other off, a loop through which Newton's method can settle on neither
state, and with the latch delay line added each phase has two more
inverters in it. At ss_cold, in three samples, neither Newton's method nor
gmin stepping, source stepping or the transient operating point found a
solution. The earlier all-corner run of 30 samples, before
the latch delay line, had found it in every sample.

## Fix
`.nodeset` lines in benches/comparator.sp give the clock generator the state
that it holds with clk high (p1, p1e and lat2 high, every internal node of
both phases at its level), as the whole-converter benches give it by
initial conditions. Run by hand from the CI run's decks with these lines
added, samples 5 and 19 at ss_cold gave thresholds of +0.5 and -13.5 mV
(high) and +1.5 and +11.5 mV (low), and sample 1 gave +4.5 and -10.5 mV.
Sample 1 at tt, sample 7 at ff_cold and sample 3 at ss_hot gave the same
thresholds as without them.
