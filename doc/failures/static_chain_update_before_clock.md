# Static bench: the scan chain loaded nothing

## What failed
The first run of the static bench with the scan chain (by hand at tt,
2026-12-21) shifted the coefficients in while the clock was held and raised
scan_update at 505 ns, before the clock started at 525 ns. Every code of the
16 clean inputs equalled the plain redundancy sum of its decisions, one code
below what the loaded coefficients give, and the bench stopped with "code 8
where the loaded coefficients give 9: the chain did not load".

## Cause
scan_update reaches the lclk domain through two flip-flops and an edge
detector, all of which leave reset high, so that a scan_update held high
through reset loads nothing. With the clock held, no lclk edge came between
the release of reset and the rise of scan_update. At the first edges the
synchroniser already read high, no rising edge was seen, and the registers
kept their reset values.

## Fix
The bench raises scan_update one period after the clock starts and holds it
for four periods (converter::scan_sources takes the rise and fall times).
The chain still shifts with the clock held. The next run at tt loaded the
coefficients: the logic's codes matched the loaded set on all 16 inputs, the
raw codes held no error and the model agreed exactly. The datasheet's tester
rules ask for the clock to run while scan_update rises.
