# mdac1 layout: output common mode moved by wiring on ctrl

## What failed
With the layout made symmetric, mdac1_cmfb at tt on the extracted netlist
settled the output common mode 11 mV below vcm after 19 periods, against
5.8 mV after 5 periods on the schematic. Spacing the summing nodes and the
CMFB's capacitor plates one empty track from other nets made it worse:
36 mV, and 41 mV once vbn, vcm, vcmi and the outputs were spaced too.

## Cause
ctrl floats between refreshes, and its equilibrium depends on every charge
that reaches it in a period. It ran the width of both switch rows' channels,
from the CMFB at one end to the CMFB at the other, beside and across the
DAC's and sampling switches' control lines (cmat 11 fF, bpt 10 fF at first,
ant and bpt about 7 fF after the spacing). The same extracted netlist run at
tt without ctrl's wiring capacitance settled within 3.4 mV, and without any
wiring capacitance within 4.1 mV after 5 periods, so the devices themselves
were not the cause.

## Fix
Each side's CMFB reaches ctrl and vbn under its own name in the switch rows
and joins them in the OTA's sink channel, which carries no control line, so
ctrl no longer crosses the switch rows. Nets that hold or set a charge keep
an empty track on each side and extra room between Metal5 wires. ctrl now
carries 43 fF, 7.6 fF of it to control lines (most to the CMFB's own
refresh gates), and mdac1_cmfb at tt settles within 5.1 mV after 5 periods
(`signoff sim signoff/bripipe.toml mdac1_cmfb --corner tt` on the extracted
layout of commit 53a9726).
