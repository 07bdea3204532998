# Model testbench that never ended

## What failed
The first run of model/bripipe_model_run.sv with +calibrate (by hand,
2026-12-21) ran for ten minutes of CPU without ending.

## Cause
cal_start was raised and lowered exactly at rising lclk edges, so whether the
logic saw the pulse depended on the order of events, and the testbench then
waited for a fall of cal_busy that never came, with the clock running on.

## Fix
cal_start now changes at falling edges, the testbench waits for cal_busy to
rise and then fall, and a count of periods (twice the record and 200 more)
stops a run that has not ended with a fatal error. The ideal model then gave
49.8 dB in under a second.
