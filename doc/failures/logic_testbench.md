# Logic testbench: early wait, false unknown, short records

## What failed
The first runs of `make test-logic` reported ramp errors above 1 LSB after
calibration, unknown outputs on cycles where every output bit was known, and, on
the second error set, a ramp that covered codes 0 to 232 only.

## Cause
Three faults of the testbench, none of the logic:

1. `wait (standin.period >= first + values.size() + 6)` inside an automatic task
   gave Icarus an event on a dynamic array (`vvp_fun_anyedge_aa: recv_object(...)
   not implemented`), and the wait returned early. The ramp then read codes of
   earlier samples.
2. `$isunknown({ctl, code, cal_busy})` in the output monitor returned 1 at some
   instants where each part alone returned 0.
3. The stand-in kept 4096 sample records, and the third ramp ran past the end.

## Fix
The wait target is computed into an integer first, and the task steps on the
rising edge until it is reached. The monitor tests each output with its own
`$isunknown`. The stand-in keeps 32768 records, and `convert` stops the bench with
`$fatal` when a sequence would run past them.
