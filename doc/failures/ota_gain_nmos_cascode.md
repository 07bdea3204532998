# OTA gain short with plain NMOS cascodes

## What failed
The first stage-1 OTA, a folded cascode whose NMOS cascodes took a fixed gate
bias, reached 55 dB of DC gain at tt and 45 to 52 dB at full swing in the slow
corners, against 60 dB at zero swing and 50 dB at full swing.

## Cause
sg13_lv NMOS devices have an intrinsic gain of only 15 to 25 at the 0.15 to
0.4 V of drain voltage that the 0.30 V low swing leaves (Early voltage 1 to
2 V, even at L = 2 um). The NMOS side of the output resistance stayed near
0.3 Mohm while the PMOS side reached several Mohm.

## Fix
Each NMOS cascode is regulated by a small booster (PMOS pair with its bulk at
vdda, NMOS mirror load) that holds the folding node at vbnc. The booster gain
of 15 to 17 lifts the NMOS side above 2 Mohm. The zero-swing gain is now 66 to
70 dB and the full-swing gain 57 to 69 dB over the four corners (DC sweep of
ota1 with the bias cell).
