# Calibrated codes compressed by 6 % at ss_cold

## What failed
In the CI run of 2026-12-20 the calibrate bench at ss_cold gave the codes 11,
26, 41, ... 222, 237 for the centres of 8, 24, ... 248: steps of 15 instead of
16, a gain 6 % low, with the ends 3 and 11 codes inside the scale. The row
holds (0.67 LSB after an endpoint fit, against 2 LSB), because an endpoint fit
removes gain, but the converter no longer spans its 1 Vpp full scale there. At
tt, ss_hot and ff_cold the calibrated codes were exact, and the raw codes at
ss_cold were 8, 23, 39, ... 247. Mismatch sample 2 at tt came out 1.6 % high
(7 to 250) after calibration, where its raw codes had no error.

## Cause
Not found yet; no run has looked inside. The suspect is the calibration
configurations A, B and C, whose residues of about +-Vref/2 lie at the edge
of the back end's range. A residue a little outside it clips the back-end
code, so the weight B - A or B - C reads short and every calibrated code
shrinks towards mid-scale.

## Fix
None yet. The item stands in signoff/pending as calibration_gain, to be taken
with the corner work: print the coefficients from the logic in the calibrate
bench, confirm or clear the clipping, and move the injected level or the
configurations inside the back end's range if it is the cause.
