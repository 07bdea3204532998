# Flash outer thresholds moved by shared plates

## What failed

With the bottom plates shared by the three flash comparators, the flash
bench gave threshold errors of -10.5 mV (q0), +3.5 mV (q1) and +21.5 mV (q2)
at tt, and -22.5, +0.5 and +30.5 mV at ss_cold. The searches with den set
also ended on the edge of their brackets four times, because those brackets
were centred on the ideal thresholds.

## Cause

When lat rises, the comparators far from threshold decide at once, and the
side with the lower input is pulled down harder by its input device. Through
the shared plates this drags the same side of the comparator that is still
near its threshold, which biases it outward. Around q1 the pulls of q0 and
q2 oppose each other and cancel. A trial with separate plates for each
comparator (16 more MOSFETs) gave +7.5 mV (q2) at tt and -9.5 and +14.5 mV
(q0, q2) at ss_cold.

## Fix

The shared plates are kept. The largest error is 0.12 LSB of the converter,
and only the dither shifts and the middle threshold matter to the
calibration. The bench now centres each den-set bracket on the den-clear
threshold plus the intended shift, since the shift is what the calibration
uses.
