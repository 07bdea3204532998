* ------------------------------------------------------------------------------
* flash2.spice  2-bit flash with calibration dither
* ------------------------------------------------------------------------------

.include comparator.spice

* ------------------------------------------------------------------------------
* transmission gate
* ------------------------------------------------------------------------------

.subckt fl_tg a b on onb vdda vss wn=0.5u wp=1u
xmn a on  b vss  sg13_lv_nmos w={wn} l=0.13u ng=1
xmp a onb b vdda sg13_lv_pmos w={wp} l=0.13u ng=1
.ends fl_tg

* ------------------------------------------------------------------------------
* bottom plates at a fixed level
* ------------------------------------------------------------------------------
* The flash's refp and refn are never swapped, so a plate that goes to refn
* needs only the NMOS of the stage cell's switch and one that goes to refp
* only the PMOS. Widths per unit are those of cmp_plate.

.subckt fl_plate_lo vdda vss in refn ps pa b units=1
xsn b ps in   vss  sg13_lv_nmos w={units*0.2u} l=0.13u ng=1   $ sampling, 24 ns to track
xsp b pa in   vdda sg13_lv_pmos w={units*0.2u} l=0.13u ng=1
xan b pa refn vss  sg13_lv_nmos w={units*0.3u} l=0.13u ng=1   $ settles in the 0.3 ns before lat
.ends fl_plate_lo

.subckt fl_plate_hi vdda vss in refp ps pa b units=1
xsn b ps in   vss  sg13_lv_nmos w={units*0.2u} l=0.13u ng=1   $ sampling, 24 ns to track
xsp b pa in   vdda sg13_lv_pmos w={units*0.2u} l=0.13u ng=1
xap b ps refp vdda sg13_lv_pmos w={units*1.1u} l=0.13u ng=1   $ on from ps, as stiff as the NMOS at refn
.ends fl_plate_hi

* ------------------------------------------------------------------------------
* one flash comparator
* ------------------------------------------------------------------------------
* Cin is eight units (48 fF) a side, so one unit stepping by Vref/2 moves the
* threshold by 1/16 Vref = 31.25 mV, the smallest dither step. The bottom
* plates are shared by all three comparators and given by the instance: a
* side's units sit on hi (to refp when amplifying) or lo (to refn). The
* dither units hang on the negative side, on lvl0 (one unit) and lvl1 (two),
* and the positive side carries three dummy units on zl, which never moves.
* The hold latch is set straight from the StrongARM nodes, as the flash has
* no DAC to drive.

.subckt fl_core vdda vss bp1 bp2 bn1 bn2 vrst pseb lat lvl0 lvl1 zl q
xrp gp pseb vrst vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   $ PMOS carries 0.75 V
xrn gn pseb vrst vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

xsarm vdda vss gp gn lat lp ln cmp_sarm

* hold latch, ratioed, q high above threshold
xsq  q  ln vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1   $ six times the keeper
xrq  qb lp vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
xkqn q  qb vss  vss  sg13_lv_nmos w=0.15u l=0.5u  ng=1   $ weak keeper
xkqp q  qb vdda vdda sg13_lv_pmos w=0.3u  l=0.5u  ng=1
xkbn qb q  vss  vss  sg13_lv_nmos w=0.15u l=0.5u  ng=1
xkbp qb q  vdda vdda sg13_lv_pmos w=0.3u  l=0.5u  ng=1

* Cin, four units on each of bp1, bp2, bn1, bn2
xcp1 gp bp1 cap_cmim w=2u l=2u   $ 48 fF input capacitor, unit 1 of 8
xcp2 gp bp1 cap_cmim w=2u l=2u
xcp3 gp bp1 cap_cmim w=2u l=2u
xcp4 gp bp1 cap_cmim w=2u l=2u
xcp5 gp bp2 cap_cmim w=2u l=2u
xcp6 gp bp2 cap_cmim w=2u l=2u
xcp7 gp bp2 cap_cmim w=2u l=2u
xcp8 gp bp2 cap_cmim w=2u l=2u
xcn1 gn bn1 cap_cmim w=2u l=2u
xcn2 gn bn1 cap_cmim w=2u l=2u
xcn3 gn bn1 cap_cmim w=2u l=2u
xcn4 gn bn1 cap_cmim w=2u l=2u
xcn5 gn bn2 cap_cmim w=2u l=2u
xcn6 gn bn2 cap_cmim w=2u l=2u
xcn7 gn bn2 cap_cmim w=2u l=2u
xcn8 gn bn2 cap_cmim w=2u l=2u

* dither units and their dummies
xcd0  gn lvl0 cap_cmim w=2u l=2u   $ 31.25 mV step
xcd1a gn lvl1 cap_cmim w=2u l=2u   $ 62.5 mV step, two units
xcd1b gn lvl1 cap_cmim w=2u l=2u
xcz0  gp zl   cap_cmim w=2u l=2u
xcz1a gp zl   cap_cmim w=2u l=2u
xcz1b gp zl   cap_cmim w=2u l=2u

* wire loads
xwgp gp vss cparasitic c=3f
xwgn gn vss cparasitic c=3f
.ends fl_core

* ------------------------------------------------------------------------------
* dither line of one bit
* ------------------------------------------------------------------------------
* lev is a static level, refn with the bit set and refp with it clear, since
* a negative-side step down raises the threshold. lvl takes lev when
* amplifying and rest when sampling. rest is vcm with den set and lev itself
* with den clear, so with den clear lvl never steps. The step path is one
* level device and one plate switch, with no logic in between.

.subckt fl_dither vdda vss bit den denb refp refn vcm ps pa lvl units=3
xlevp lev bit refp vdda sg13_lv_pmos w={units*2.2u} l=0.13u ng=1   $ twice the plate switch, static
xlevn lev bit refn vss  sg13_lv_nmos w={units*0.6u} l=0.13u ng=1
xrcm  rest vcm den  denb vdda vss fl_tg wn=0.5u wp=0.5u   $ 24 ns to settle
xrlev rest lev denb den  vdda vss fl_tg wn=0.5u wp=0.5u
xplate vdda vss rest lev ps pa lvl cmp_plate units={units}
xwl lvl vss cparasitic c=5f
.ends fl_dither

* ------------------------------------------------------------------------------
* flash
* ------------------------------------------------------------------------------
* q0, q1 and q2 trip at -Vref/2, 0 and +Vref/2. The plate nodes carry the
* units of all three comparators, which are listed below.
*   q2  positive 4 hi 4 lo, negative 8 lo
*   q1  positive 4 hi 4 lo, negative 4 hi 4 lo
*   q0  positive 8 lo,      negative 4 hi 4 lo
* Each side thus has 8 units on hi and 16 on lo, and the common mode at the
* latch moves by less than 0.1 V. With den set every threshold moves by
* (2*d1 + d0 - 1.5) * 62.5 mV.
* Note that the shared plates couple the comparators. The two that decide
* hard drag the plates under the one near its threshold, which moves q0 and
* q2 outward by 10 to 30 mV (up to 0.12 LSB). q1 sees the two pulls cancel.

.subckt flash2 vdda vss inp inn refp refn vcm vrst ps pse pa lat den d0 d1 q0 q1 q2
xipse pse pseb vdda vss cmp_inv wn=0.5u wp=1u   $ six reset gates

* shared bottom plates
xphi vdda vss inp refp ps pa php fl_plate_hi units=8
xplo vdda vss inp refn ps pa plp fl_plate_lo units=16
xnhi vdda vss inn refp ps pa phn fl_plate_hi units=8
xnlo vdda vss inn refn ps pa pln fl_plate_lo units=16
xwphp php vss cparasitic c=4f
xwplp plp vss cparasitic c=8f
xwphn phn vss cparasitic c=4f
xwpln pln vss cparasitic c=8f

* comparators
xq2 vdda vss php plp pln pln vrst pseb lat lvl0 lvl1 zl q2 fl_core
xq1 vdda vss php plp phn pln vrst pseb lat lvl0 lvl1 zl q1 fl_core
xq0 vdda vss plp plp phn pln vrst pseb lat lvl0 lvl1 zl q0 fl_core

* dither
xiden  den denb vdda vss cmp_inv wn=0.3u wp=0.6u
xdith0 vdda vss d0 den denb refp refn vcm ps pa lvl0 fl_dither units=3
xdith1 vdda vss d1 den denb refp refn vcm ps pa lvl1 fl_dither units=6

* The dummy line is held by one always-on device as stiff as a dither line,
* because the tail step drags every plate and a rail-tied dummy showed as
* threshold error.
xzl zl vdda refn vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xwzl zl vss cparasitic c=5f
.ends flash2
