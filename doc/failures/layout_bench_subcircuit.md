# Loop and CMFB benches lost their switch subcircuit

## What failed
With mdac1 simulated from its layout, mdac1_loop and mdac1_cmfb stopped at
once: ngspice found no subcircuit mdac1_tgs for the copies of the stage-2
comparator input switches (xtsp, xtsn, xtrp, xtrn).

## Cause
The benches borrowed mdac1_tgs from the schematic of mdac1, which signoff
supplies only while the cell is simulated from its schematic. The extracted
netlist is one flat subcircuit.

## Fix
Each bench defines its own copy, cmp_tgs, with the same two devices.
