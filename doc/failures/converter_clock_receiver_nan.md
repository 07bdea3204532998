# Whole converter stopped at ff_cold on a rising clock edge

## What failed
After the latch delay line was added to the clock generator, the
whole-converter benches stopped at ff_cold with "Timestep too small", a last
step of 6.25e-22 s (an eighth of ngspice's smallest step) and "cause
unrecorded", always 0.15 to 0.26 ns after a rising edge of the clock source
began. The calibrate bench stopped at 1155.01 ns and the static bench at
1604.96 ns (extracted mdac1, runs of 2026-12-20), and the CI run of commit
368d6b8 failed on them. Widening the latch delay line from 0.3 to 0.4 um had
moved the stop from one edge to another, not removed it.

## Cause
The calibrate deck at ff_cold stops at 1155.01 ns every time it is run. Run
again with `set ngdebug` and every node saved, it printed "non-convergence,
node xadc.xclock.clk_b is nan" ten times, the most ngspice prints, before it
stopped. clk_b is the output of the clock receiver's first inverter. The last
accepted step was 0.143 ns long, from 1154.867 to 1155.010 ns, and in it clk
rose from 0.31 to 0.68 V, through the inverter's threshold, while clk_b had
only begun to fall (1.325 to 1.161 V). The next step needed the whole fall of
clk_b. Newton's method failed on it, and from then on clk_b was NaN. The
sg13_lv devices are OSDI models, which, as ngspice's OSDI source reads, take
their starting voltages from the last iterate and not from a prediction, so
each shorter step started from the NaN and failed as well.

The pulse source has break points only at the two corners of each 0.5 ns edge.
After the first corner the step grew from 0.04 to 0.08 and then 0.14 ns, so
the receiver switched inside one or two steps. The switching is fastest at
ff_cold. Any change to the circuit or the options moves every later step,
which is why the width of the latch delay line seemed to matter.

Options that leave the edge's steps alone did not help. itl4=50, gmin=1e-10
and delmin=1e-16 each stopped at 1155.01 ns as before. As ngspice's source
reads, an iteration limit below 100 is raised to 100 and delmin cannot be set,
so the itl4 and delmin runs could change nothing. vntol=1e-5 with abstol=1e-11
stopped at 1555.01 ns, again 0.26 ns into a rising edge. Three other changes
ran through 1.3 us: the undamped trapezoidal rule (xmu=0.5), a logic delay of
500 ps in place of 100 ps, and 300 ps edges on the logic's output bridges. The
first two then also ran through the whole calibrate and static decks at
ff_cold. They change only where the steps fall, so a run that passes does not
show that the next one will, and none of them was taken.

## Fix
The whole-converter benches write the clock as a PWL source with the same
waveform, each 0.5 ns edge in four straight segments of 0.125 ns
(`converter::clock_source`, with its own test in tests/converter.test). Every
corner is a break point, after which ngspice's first step is at most a tenth
of the way to the next one, so the step stays short where the receiver's
threshold lies, and clk moves by at most a quarter of the supply between
break points. The calibrate deck at ff_cold then ran through 1.3 us with 9 %
more time points than the same deck with a 500 ps logic delay (8877 against
8133) and 4 % more analysis time.

With the segmented clock, the whole calibrate deck at ff_cold (3.3 us) ran
through in 1706 s of analysis with 22446 time points, and the whole static
deck (2.25 us) in 1233 s with 15670, against 1719 s and 1244 s for the same
decks with the 500 ps logic delay, which ran earlier with more runs sharing
the machine (runs of 2026-12-20 by hand, extracted mdac1, eight cores).

The stage-3 calibration bench (`make stage3-cal`) takes the same clock source;
it was not run again after the change.

In the CI runs of 2026-12-20 on clean clones of commits 2280d05 and f9f1952,
all 14 whole-converter runs (four corners and three mismatch samples for each
bench) ran through, ff_cold included.
