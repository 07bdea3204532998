# Switches near vcm too resistive at ss_cold

## What failed
The stage-1 differential loop had 46 degrees of phase margin at ss_cold
against 76 at tt, and the loop gain lost 25 degrees of phase between 40 and
100 MHz.

## Cause
At 1.08 V and -20 C a transmission gate at L = 0.13 um passing 0.55 V has both
devices near threshold: the 4 um/8 um feedback switch measured 13 kohm, against
0.9 kohm at tt. With Cf it put a pole near 60 MHz into the loop. The sampling,
vcm, sense and refresh switches near vcm had the same weakness, and a 2 um/4 um
sampling switch would have left 1 % of a step unsettled after 24 ns.

## Fix
sg13_lv at L = 0.26 um has a threshold about 0.1 V lower than at 0.13 um, which
more than pays for the longer channel: 2.9 kohm per 4 um at vcm in ss_cold.
Every switch that passes a level near vcm now uses L = 0.26 um; the feedback
and output-short switches are 12 um/24 um (about 1 kohm), the sampling and vcm
switches 6 um/12 um. Reference and summing-node switches, which pass levels
near a rail, stay at L = 0.13 um. The ss_cold phase margin is now 73 degrees.
