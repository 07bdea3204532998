# mdac1_settle over its time-out in CI

## What failed
The CI run of commit cd9dee7 (2026-12-21) ended the spec group in ERROR:
mdac1_settle had not finished after signoff's default 30 minutes at ss_cold
and ff_cold, and its runs at ss_hot and tt took 26.8 and 29.7 minutes. The
other figures were those of the CI run of commit 89b7545.

## Cause
The bench had no time-out of its own. Its four runs start with the first
sixteen jobs, next to the 120 comparator runs, and in that run the unit
tests, signoff/mdac1.toml and three static runs started by hand shared the
eight cores as well, so each run had well under half a core. The rail-start
bench (17.8 to 19.4 minutes) and the flow (21.2 minutes) came close to the
same limit.

## Fix
mdac1_settle takes 60 minutes, mdac1_cmfb 40 and the flow 45, about twice
their longest runs in CI, as the whole-converter benches already do. No run
by hand shares the cores with a CI run that is timed.
In the CI run of commit e578dad, with nothing else on the machine, every
settling run finished and the run passed in 92 min 05 s.
