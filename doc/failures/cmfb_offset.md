# Output common mode 26 mV low

## What failed
In the first settling bench at tt the stage-1 output common mode settled at
524 mV, 26 mV below vcm, which leaves little of the 20 mV start-up allowance.

## Cause
Two effects added. The vbn replica drew 5.5 % more current than its share
because its PMOS source saw 0.85 V while the OTA loads see 0.15 to 0.2 V, so
ctrl had to sit 12 mV below vbn. Charge injection from the refresh switches
moved the charge on the sense capacitors by another 14 mV.

## Fix
The replica's PMOS source is cascoded with vbpc so that it sees the load
voltage, and the finger counts put half the tail and one load against the
sinks two load fingers short, which cancels the higher current of the tail
fingers at their larger Vsd. The static ctrl offset is now 0 to +11 mV over the
corners and partly cancels the charge injection. The common mode settles
within 11 mV of vcm at tt and ss_cold.
