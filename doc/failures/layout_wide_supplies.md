# mdac1 layout: wide supply tracks too close to their neighbours

## What failed
After the supply tracks and Metal5 wires were widened to 0.8 um, DRC gave 28
M4.e errors (0.24 um between lines wider than 0.195 um over 1 um of run) and
136 M5.c1 errors (Metal5 end cap of Via4).

## Cause
A supply takes two 0.5 um track slots, centred between them; at 0.8 um it
came within 0.22 um of the 0.26 um tracks beside it. Narrow Metal5 wires
ended 0.13 um past their last via, 0.035 um beyond the cut, where the end cap
needs 0.05 um.

## Fix
Supplies are 0.74 um wide (0.25 um to the next track), and every Metal5 wire
runs at least 0.16 um past its end vias.
