# CMFB fault no longer reached the simulated netlist

## What failed
Once signoff/bripipe.toml simulates mdac1 from its layout, the planted fault
cmfb_refresh_swap, which swaps vcm and vbn on the refresh switches in
spice/cmfb.spice, leaves the extracted netlist unchanged, and mdac1_cmfb would
pass with it.

## Cause
A cell with a layout is simulated from its extraction, which signoff writes
even where LVS fails, so a change to the schematic alone changes no
simulation.

## Fix
The patch plants the same swap in the layout script as well (the eight
refresh switches in the switch rows), and the fault's build redraws the GDS
with `make layout`. LVS of the faulted layout against the faulted schematic
matches, so the fault is one slip made in both views.
