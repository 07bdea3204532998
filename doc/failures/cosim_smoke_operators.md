# Co-simulation smoke deck passed without checking

## What failed
The first cosim_smoke run printed `cosim_smoke: PASS` while its code figure was
empty and the control section reported `no such variable`.

## Cause
In an ngspice control section `>` and `<` are output and input redirection, not
comparisons. The code sum and the pass flag never evaluated, and the flag that
`if` then read did not exist.

## Fix
The control section compares with `gt`, `lt` and `ne`, and the failure flag is
set to 1 before the lines that compute it, so a line that cannot evaluate leaves
the deck failing. A wrong expected code and a missing measurement were both run
and both end the deck with exit code 1.
