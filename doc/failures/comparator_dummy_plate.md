# Comparator dummy plate tied to a rail

## What failed

With the negative-side dummy capacitor tied straight to vcm, the high
comparator showed about 10 mV of offset at tt that did not depend on mismatch.

## Cause

When lat rises the tail node falls and pulls both latch inputs down through the
input pair. The reference plate on the positive side hangs on a transmission
gate and was dragged down 75 mV with them, while the dummy plate was held by
the rail. The positive input therefore fell further than the negative one.

## Fix

The dummy plate is tied to refp through an always-on gate of the same size as
the reference switch, so both plates see the same impedance.

The comparator has since dropped the separate reference capacitor, since the
reference unit now samples the input with the others, so it needs no dummy.
The dummy line of the flash is held by an always-on device for the same
reason.
