# Loop-bench operating point lost at full residue

## What failed
The first run of stage6_loop with the changed boosters at ss_cold printed a
bias shift of 295 mV, and the common-mode loop at full residue came out with
7.6 dB of DC gain (schematic, block run of 2026-12-20).

## Cause
The operating point taken after the common-mode sinks were handed to their
copies failed gmin and source stepping, and ngspice fell back to a transient
operating point without an error. Its outputs lay 0.3 V from the held values.
The flash comparators are never latched in the bench, and their latch nodes
had no DC path but off devices.

## Fix
The stage loop benches set rshunt = 1e12 ohm, which gives every node a path to
ground and moves no figure. The bias shift of every operating point is
compared with the settled transient, and the 1 mV row on it makes such a
fallback fail the bench.
