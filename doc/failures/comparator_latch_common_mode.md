# Low comparator slow at ss_cold

## What failed

With both input plates sent to refp in the amplify phase, the low comparator
took 1.47 ns from lat to its decision at ss_cold for 5 mV of overdrive, against
0.63 ns for the high comparator.

## Cause

In the low comparator refp and refn are swapped, so its plates went to 0.3 V.
At threshold this pulled the latch inputs about 0.2 V below vrst to about 0.55
V, which leaves the input pair barely on at ss_cold.

## Fix

The plates now go to the instance's refn, the opposite line to the one the
reference plate moves to. The latch common mode at threshold then sits about
0.12 V below vrst in the high comparator and 0.12 V above it in the low one,
and the slower decision at ss_cold is 0.77 ns.
