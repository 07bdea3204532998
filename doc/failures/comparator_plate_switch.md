# Comparator input plates switched to vcm

## What failed

With the input plates taken to vcm in the amplify phase, the comparator bench
at tt gave threshold errors of -7.5 mV (high) and -13.5 mV (low) with no
mismatch. The errors vanished when lat was delayed by 2 ns.

## Cause

A transmission gate passing 0.55 V has little overdrive on either device. A
1u/1u gate measured 5.4 kohm at tt and 118 kohm at ss_cold (1.08 V, -20 C), and
a 4u/4u gate 17 kohm at ss_cold. The input plates were still moving when lat
rose 0.3 ns after pa, so the latch resolved a partly formed difference.

## Fix

Both input plates now go to the same reference line (refn at the instance) in
the amplify phase. The common level cancels in the difference, so the threshold
is unchanged, and the gate passing 0.3 V or 0.8 V has one strong device. The
plate gates were widened to 3u/6u after ss_cold still showed -7 mV from the
PMOS-driven edges to 0.8 V.

Note that the same mid-rail resistance applies to every switch that passes a
signal near vcm, including the sampling switches of the MDACs.

The plate switches are now driven from the phase ports and sized per
capacitor unit, with the PMOS at 3.7 times the NMOS (see
comparator_plate_stiffness.md).
