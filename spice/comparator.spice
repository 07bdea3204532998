* ------------------------------------------------------------------------------
* comparator.spice  latched comparator, switched-capacitor threshold at Vref/4
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* inverter
* ------------------------------------------------------------------------------

.subckt cmp_inv a y vdda vss wn=0.5u wp=1u
xmn y a vss  vss  sg13_lv_nmos w={wn} l=0.13u ng=1
xmp y a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cmp_inv

* ------------------------------------------------------------------------------
* bottom-plate switch
* ------------------------------------------------------------------------------
* The plate b follows in while sampling and goes to lvl when amplifying.
* Every gate takes a phase port directly, so no local inverter is needed.
* Each PMOS turns on or off at the edge of the other phase, so both PMOS
* conduct in the non-overlap gaps and briefly tie in to lvl. That happens
* after pse has opened the latch-side plates or before the next sample, so
* no sampled charge is disturbed.
* Widths are given per capacitor unit and scaled by the instance. The PMOS
* at lvl is 3.7 times the NMOS, so a plate held at refp is as stiff as one
* held at refn. The tail step drags every plate, and at equal widths the
* difference in stiffness between the sides gave 25 to 45 mV of threshold
* error.

.subckt cmp_plate vdda vss in lvl ps pa b units=1
xsn b ps in  vss  sg13_lv_nmos w={units*0.2u} l=0.13u ng=1   $ sampling, 24 ns to track
xsp b pa in  vdda sg13_lv_pmos w={units*0.2u} l=0.13u ng=1
xan b pa lvl vss  sg13_lv_nmos w={units*0.3u} l=0.13u ng=1   $ settles to refn in the 0.3 ns before lat
xap b ps lvl vdda sg13_lv_pmos w={units*1.1u} l=0.13u ng=1   $ on from ps, as stiff at refp as xan at refn
.ends cmp_plate

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* gp rising above gn pulls lp low. xp and xn have no reset devices of their
* own. Both fall to the tail in every decision and recharge through the
* cross-coupled pair during reset, so they start each decision equal.

.subckt cmp_sarm vdda vss gp gn lat lp ln
xtail tail lat vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=1  $ fast discharge of the input pair
xinp  xp   gp  tail vss  sg13_lv_nmos w=8u   l=0.3u  ng=2  $ lower Vth than at 0.2u, 0.2 ns faster at ss_cold
xinn  xn   gn  tail vss  sg13_lv_nmos w=8u   l=0.3u  ng=2
xcnp  lp   ln  xp   vss  sg13_lv_nmos w=2u   l=0.2u  ng=1  $ area against offset
xcnn  ln   lp  xn   vss  sg13_lv_nmos w=2u   l=0.2u  ng=1
xcpp  lp   ln  vdda vdda sg13_lv_pmos w=2u   l=0.2u  ng=1
xcpn  ln   lp  vdda vdda sg13_lv_pmos w=2u   l=0.2u  ng=1
xrlp  lp   lat vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1  $ precharge within the reset half
xrln  ln   lat vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends cmp_sarm

* ------------------------------------------------------------------------------
* comparator
* ------------------------------------------------------------------------------
* Each side samples its input on four units. When amplifying, all four
* negative units and three positive units go to refn, and the fourth
* positive unit (br) goes to refp. The positive latch input therefore moves
* by a quarter of (refp - refn) more than the negative one, which puts the
* threshold at Vref/4 by capacitor ratio alone, and both sides carry equal
* capacitance. At threshold the latch common mode sits about 0.12 V below
* vrst in the high comparator and 0.16 V above it in the low one.
* Every capacitor is a separate 2u x 2u unit, so the ratio holds with its
* perimeter and each unit draws its own mismatch. vcm is not used inside and
* stays in the port list to keep the converter's port order.

.subckt comparator vdda vss inp inn refp refn vcm vrst ps pse pa lat dp dn q qb
xipse pse pseb vdda vss cmp_inv wn=0.3u wp=0.6u   $ two reset gates only

* bottom plates
xbp vdda vss inp refn ps pa bp cmp_plate units=3
xbr vdda vss inp refp ps pa br cmp_plate units=1
xbn vdda vss inn refn ps pa bn cmp_plate units=4

* latch-side plates, open on pse before the bottom plates open on ps
xrp gp pseb vrst vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   $ PMOS carries 0.75 V
xrn gn pseb vrst vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

xsarm vdda vss gp gn lat lp ln cmp_sarm

* buffers, low in reset
xbufp ln dp vdda vss cmp_inv wn=0.75u wp=1.5u   $ drives the stage DAC gates
xbufn lp dn vdda vss cmp_inv wn=0.75u wp=1.5u

* The hold latch is ratioed, and each set device overrides the long-channel keeper.
xsq  qb dp vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1   $ eight times the keeper
xrq  q  dn vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
xkqn q  qb vss  vss  sg13_lv_nmos w=0.15u l=0.5u  ng=1   $ weak keeper
xkqp q  qb vdda vdda sg13_lv_pmos w=0.3u  l=0.5u  ng=1
xkbn qb q  vss  vss  sg13_lv_nmos w=0.15u l=0.5u  ng=1
xkbp qb q  vdda vdda sg13_lv_pmos w=0.3u  l=0.5u  ng=1

* Cin, four units a side
xcp1 gp bp cap_cmim w=2u l=2u   $ 24 fF input capacitor, unit 1 of 4
xcp2 gp bp cap_cmim w=2u l=2u
xcp3 gp bp cap_cmim w=2u l=2u
xcpr gp br cap_cmim w=2u l=2u   $ reference unit, Cin/4
xcn1 gn bn cap_cmim w=2u l=2u
xcn2 gn bn cap_cmim w=2u l=2u
xcn3 gn bn cap_cmim w=2u l=2u
xcn4 gn bn cap_cmim w=2u l=2u

* wire loads
xwgp gp vss cparasitic c=2f
xwgn gn vss cparasitic c=2f
xwbp bp vss cparasitic c=1.5f
xwbr br vss cparasitic c=0.5f
xwbn bn vss cparasitic c=2f
.ends comparator
