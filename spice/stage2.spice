* ------------------------------------------------------------------------------
* stage2.spice  1.5-bit pipeline stage, second stage, half-scale capacitors
* ------------------------------------------------------------------------------
.include mdac2.spice
.include comparator.spice
.include stage_force.spice

.subckt stage2 vdda vddc vss inp inn outp outn refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+ ps pse pa lat cal injp injn fen fenb fhi fhib flo flob declo dechi
xmdac  vdda vddc vss inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
+      ps pse pa cal injp injn dlp dln dhp dhn mdac2

* thresholds -Vref/4 and +Vref/4
xlow   vdda vss inp inn refn refp vcm vrst ps pse pa lat lodp lodn declo loqb comparator
xhigh  vdda vss inp inn refp refn vcm vrst ps pse pa lat hidp hidn dechi hiqb comparator

xforce vddc vss fen fenb fhi fhib flo flob lodp lodn hidp hidn dlp dln dhp dhn stage_force

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
xwlodp lodp  vss cparasitic c=2f
xwlodn lodn  vss cparasitic c=2f
xwhidp hidp  vss cparasitic c=2f
xwhidn hidn  vss cparasitic c=2f
xwdlp  dlp   vss cparasitic c=3f
xwdln  dln   vss cparasitic c=3f
xwdhp  dhp   vss cparasitic c=3f
xwdhn  dhn   vss cparasitic c=3f
.ends stage2
