# Common mode slow to leave the low rail

## What failed
Started with both outputs at vss and the CMFB control node at vdda, the stage-1
output common mode took 11 periods to come within 20 mV of vcm, against a
target of 10.

## Cause
With ctrl at vdda the common-mode sink devices are in strong inversion and
their gate capacitance (about 560 fF for four 5 um fingers at L = 1 um on each
side) dwarfed the 50 fF refresh capacitors, so each sampling phase moved ctrl
by only a fifth of its error.

## Fix
The CMFB part of each sink was cut to two fingers (one in stages 2 to 6) and
the fixed part raised to keep the balance, and the refresh capacitors were
doubled to 100 fF in stage 1 (50 fF in stages 2 to 6). The common mode now
settles within 6 periods from either rail at tt and ss_cold.
