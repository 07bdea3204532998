# Logic image not found by the co-simulation

## What failed
The first whole-converter deck printed "mismatched XSPICE/co-simulator input
counts: 18/0" and ran on with the logic absent, so every control input sat at
its undefined level.

## Cause
The deck named the logic image by a path relative to the run folder, but
ngspice was started from the project root, so Icarus found no file and
d_cosim carried on with an empty module.

## Fix
The bench script starts ngspice inside the run folder, and any line reporting
mismatched co-simulator counts now fails the bench.
