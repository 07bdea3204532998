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
The whole-converter transients cannot get shorter without dropping a row's
inputs, and their cost is the device count: on 10 periods at tt (`make
timing`, schematic stage 1) 84 % of the time went into loading the models.
Simulator settings were tried on those 10 periods first.

| Setting | Newton iterations | Time points | Codes |
|---|---|---|---|
| as before (Sparse 1.3) | 16505 | 4506 | reference |
| KLU | 16505 | 4506 | same, 8 % less time |
| abstol=1e-10 | 16214 | 4500 | same |
| vntol=1e-5 | 16295 | 4510 | same |
| chgtol=1e-13 | 14007 | 3458 | same |
| chgtol=1e-12 | 10479 | 1872 | one code moved |
| reltol=1e-2 | 12989 | 3371 | one code moved |

chgtol=1e-13 then ran the static and calibrate benches at ss_cold under
signoff, with stage 1 extracted. It moved the output common mode at cal_start
from 14.4 to 23.7 mV and the calibrated codes by up to 2 (cal_error_lsb 1.2
against 0.6), and four static codes by one, so the charge tolerance stays at
its default. On the comparator bench (three mismatch samples at each corner)
it moved both ends of the low threshold's range at ss_hot by 1 mV and the
decision delay by 1 to 3 %, so that bench keeps its options too.

What was taken:

- KLU for the whole-converter transients (benches/converter.tcl).
- A mismatch sample of the static bench converts the 16 inputs once, clean,
  without the ripple pass or the block runs, since only its raw codes are
  judged (18 of 45 periods and one block run saved in each of three samples).
- mdac1_cmfb runs its two rail starts as two processes at once, with the same
  figure (4.854 mV at tt). Its four runs set the length of the planted-fault
  group.
- `make test` starts the unit tests and signoff/mdac1.toml beside
  signoff/bripipe.toml, which used to wait for them.

The CI run of commit e578dad took 92 min 05 s with every figure of the run
of 89b7545: the spec group 4997 s and the planted faults 518 s, on a machine
that ran a static run in 50.0 to 52.3 minutes. The margin to 120 minutes on a
machine as slow as that of 8e0c89f is small, and the specification's aim of
30 minutes stays unmet (ci_time_aim in signoff/pending).
