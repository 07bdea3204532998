# Comparator plates of unequal stiffness

## What failed

With the reference unit sampling the input like the other three units, and
each bottom-plate switch sized in proportion to its units with equal NMOS
and PMOS widths, the comparator bench gave threshold errors of -24.5 mV
(high) and +43.5 mV (low) at tt with no mismatch.

## Cause

When lat rises the tail falls and drags both latch inputs, and through
them every bottom plate, by up to 0.14 V. A plate held at refn sits on the
NMOS of its switch and one held at refp on the PMOS, which was much weaker
at equal width. In the high comparator the reference unit is the only one
held at refp, so the positive side was dragged further than the negative
side. In the low comparator the reverse holds, hence the opposite sign.

## Fix

The PMOS that carries the amplify level is 3.7 times the NMOS width in
every plate switch, so a plate is about as stiff at refp as at refn, and
every switch is scaled by its number of units. The errors are now -2.5 mV
and +4.5 mV at tt and within 3.5 mV at ss_hot and ss_cold.
