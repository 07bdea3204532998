* ------------------------------------------------------------------------------
* stage_force.spice  decision lines from comparators or forced values
* ------------------------------------------------------------------------------
* While fen is high the forced values drive the DAC at once; otherwise the
* comparator outputs pass, both low until the latch decides. Forced values and
* their complements come from the control inverters at the top.

.subckt stage_force vddc vss fen fenb fhi fhib flo flob lodp lodn hidp hidn dlp dln dhp dhn
xlpc dlp lodp fenb fen vddc vss stage_tg
xlpf dlp flo  fen  fenb vddc vss stage_tg
xlnc dln lodn fenb fen vddc vss stage_tg
xlnf dln flob fen  fenb vddc vss stage_tg
xhpc dhp hidp fenb fen vddc vss stage_tg
xhpf dhp fhi  fen  fenb vddc vss stage_tg
xhnc dhn hidn fenb fen vddc vss stage_tg
xhnf dhn fhib fen  fenb vddc vss stage_tg
.ends stage_force

* ------------------------------------------------------------------------------
* gates
* ------------------------------------------------------------------------------

.subckt stage_tg a b on onb vddc vss
xn a on  b vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ logic levels only, a few fF behind it
xp a onb b vddc sg13_lv_pmos w=1.0u l=0.13u ng=1   $ passes the high level
.ends stage_tg

.subckt stage_inv a y vddc vss
xp y a vddc vddc sg13_lv_pmos w=1.0u l=0.13u ng=1   $ twice the NMOS for equal edges
xn y a vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives a few gate loads
.ends stage_inv
