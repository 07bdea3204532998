# Sink current 40 % above its replica

## What failed
With ctrl at vbn the stage-1 OTA sinks drew 150 uA instead of 117 uA. The
common-mode loop ran out of range and both outputs collapsed to 0.13 V.

## Cause
sg13_lv current density depends on the finger width. The vbn replica was one
5 um finger, the OTA sink four 12.5 um fingers, and at the same bias the wide
fingers carry 42 % more current per micrometre. Fingers of 2.5 um carry 19 %
less than fingers of 5 um.

## Fix
Every replica in bias.spice uses the finger width and length of the devices
that it biases: 5 um PMOS fingers at L = 0.5 um on vbp, 5 um NMOS sink fingers
at L = 1 um on vbn, 5 um NMOS cascode fingers, and 4 um input-pair fingers at
L = 0.13 um for vcmi. OTA sizes are given as finger counts of these units.
