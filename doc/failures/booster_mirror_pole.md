# Booster mirror pole near the loop crossovers

## What failed
Once the booster loops were broken on their own, every booster loop showed a
phase margin of only 62 to 64 degrees at the four corners in ota1 and 59.7
degrees at tt in ota3, against 60. Stage 1's differential loop held 73.0
degrees at ss_cold, short of the 75-degree stretch row (schematic, mdac1_loop
and stage3_loop block runs of 2026-12-20, before the fix).

## Cause
The booster loops cross over at 70 to 100 MHz, as does the main loop, and
each booster's NMOS mirror (4/2 um in ota1, 2/2 um in ota2 and ota3) put its
pole at about 100 MHz, which cost the booster some 15 degrees. A slow booster
also lets the folding node impedance rise below the main crossover, so the
main loop paid for it as well.

## Fix
The mirror devices keep their W/L at L = 1 um (2/1 um in ota1, 1/1 um in ota2
and ota3), which moves the mirror pole about four times higher at no cost in
current. The booster DC loop gain falls by about 0.5 dB. Stage 1 now holds
75.7 to 76.9 degrees at zero residue and 75.7 to 81.2 degrees at full residue,
and the booster loops of all three OTAs 66.6 to 74.2 degrees (same benches,
block runs of 2026-12-20, after the fix).
