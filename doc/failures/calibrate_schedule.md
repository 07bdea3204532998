# Calibrate bench read its inputs while calibration was running

## What failed
The first calibrate run at tt stopped with "calibration still busy when the
inputs start, after 65 periods". The bench had placed the 16 inputs 51 slots
and two spare periods after cal_start.

## Cause
The codes.vcd of that run shows cal_busy rising 1.4 ns after the edge of
period 12 and falling 1.4 ns after the edge of period 67, so the logic holds it
for 55 periods, not 53. The schedule had been counted from the calibration
slots alone.

## Fix
The bench now starts the inputs at start + 55 + 1 periods and runs 90 periods
in all. The busy check stays, so a schedule that is short again fails the
bench. The 13 inputs of the first run that came after cal_busy fell were
already exact (8, 24, ... 248).
