# Full-swing gain lost at ss_hot

## What failed
At ss_hot (1.08 V, 85 C) the OTA gain with the outputs at vcm +- 0.25 V fell to
39 to 47 dB, against 50 dB.

## Cause
An output at 0.80 V leaves 0.28 V for the PMOS load and cascode. With the loads
at 1 uA/um and the cascode gate set for 0.19 V across the load, the cascode
was left with about 0.10 V and went into triode, so the PMOS side of the output
resistance fell to 90 kohm.

## Fix
All vbp and vbpc devices run at 0.5 uA/um in weak inversion, the load current
was reduced to 50 uA against a 150 uA tail, and the vbpc diode was resized to
put about 0.17 V across the loads at ss_hot. The input pair moved to
L = 0.13 um at gm/Id near 19 for more transconductance at the same input
capacitance. The full-swing gain at ss_hot is now 57 dB.
