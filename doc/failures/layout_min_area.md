# mdac1 layout: Metal2 and Metal4 pieces under the least area

## What failed
The first GDS of layout/mdac1.tcl had 17 M2.d and 29 M4.d errors (least area
0.144 um2) in the kit's KLayout deck; LVS matched.

## Cause
A two-finger device has one source stripe, so its Metal2 source strap was a
0.26 x 0.3 um piece (0.08 um2). A net with a single stub in a channel got a
Metal4 track only 0.4 um long (0.10 um2).

## Fix
A strap on one stripe is drawn 0.6 um long, and a track at least 0.7 um long
(both 0.18 um2); the track packer spaces the lengthened tracks.
