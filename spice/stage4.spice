* ------------------------------------------------------------------------------
* stage4.spice  1.5-bit pipeline stage, stages 4 to 6
* ------------------------------------------------------------------------------
* The comparators drive the DAC directly, since these stages are never forced.

.include mdac4.spice
.include comparator.spice

.subckt stage4 vdda vddc vss inp inn outp outn refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+ ps pse pa lat declo dechi
xmdac  vdda vddc vss inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
+      ps pse pa lodp lodn hidp hidn mdac4

* thresholds -Vref/4 and +Vref/4
xlow   vdda vss inp inn refn refp vcm vrst ps pse pa lat lodp lodn declo loqb comparator
xhigh  vdda vss inp inn refp refn vcm vrst ps pse pa lat hidp hidn dechi hiqb comparator

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
xwlodp lodp  vss cparasitic c=4f
xwlodn lodn  vss cparasitic c=4f
xwhidp hidp  vss cparasitic c=4f
xwhidn hidn  vss cparasitic c=4f
.ends stage4
