# Calibrated codes at code centres exceed 1 LSB on the stand-in

## What failed
With the first version of the logic testbench, the calibrated codes of 248 code
centres and of the 16 static inputs (centres of codes 8, 24, ... 248) were 1.07
and 1.27 LSB from an endpoint fit, against 1 LSB, although every coefficient was
within a quarter LSB of what the back end reads.

## Cause
A code-centre input lands anywhere inside a flash step once stage gains differ
from 2, so the flash rounds it by up to one step, and the output rounding of the
quarter-LSB sum adds up to half an LSB more. The endpoint fit passes through the
first and last codes, which carry the same rounding. Evaluated with exact
weights instead of calibrated ones, the same two error sets give 0.7 to 1.2 LSB
on this measure, depending on where the output rounding falls.

## Fix
The testbench now judges a ramp of 16 steps per LSB by its transition levels
after an endpoint fit (0.62 and 0.86 LSB on the two error sets) and checks that
the same ramp with nominal coefficients exceeds 1 LSB. The 16 code centres are
printed for information. The static and calibrate benches, which use the 16 code
centres on transistors, have the same exposure.
