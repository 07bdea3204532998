# CI run over its time limit on a slower machine

## What failed
.ci/run on a clean clone of commit 8e0c89f (empty HOME, eight cores,
2026-12-21) exited 0 with every figure of the run of commit 89b7545, but took
123 min 54 s against the limit of 120. The run of 89b7545 took 85 min 09 s.

## Cause
The two commits hold the same circuits, benches and logic, and 8e0c89f changes
two documents only. Every part of the run was slower by the same factor of
about 1.45: the spec group took 6300 s against 4340 s, the faults group 850 s
against 566 s, and the static run at tt 71 minutes against 47 to 51. The
machine gave less throughput per core on that day, with no steal time shown
and nothing else running. The whole-converter runs fill the eight cores for
most of the run, so the 120-minute limit holds only on a machine as fast as
the one that ran 89b7545.

## Fix
None yet. The margin has to come from the whole-converter benches, which hold
14 of the run's transients (see whole_converter_run_time.md).
