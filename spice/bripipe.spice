* ------------------------------------------------------------------------------
* bripipe.spice  8-bit 20 MS/s pipelined ADC, analog top
* ------------------------------------------------------------------------------
.include stage1.spice
.include stage2.spice
.include stage3.spice
.include stage4.spice
.include flash2.spice
.include clockgen.spice
.include bias.spice

.subckt bripipe vdda vddc vss vinp vinn refp refn vcm ibias clk
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20
+ lclk

* ------------------------------------------------------------------------------
* clocks and bias
* ------------------------------------------------------------------------------
xclock vddc vss clk p1 p1e p2 p2e lat1 lat2 lclk clockgen
xbias  vdda vss ibias vbp vbpc vbnc vbn vcmi vrst bias

* ------------------------------------------------------------------------------
* control inputs
* ------------------------------------------------------------------------------
* Each logic output drives an inverter pair, so no simulator bridge ever drives
* a switch or a DAC line directly.
xin0  ctl0  cal1b vddc vss stage_inv
xbuf0  cal1b cal1 vddc vss stage_inv
xin1  ctl1  injp1b vddc vss stage_inv
xbuf1  injp1b injp1 vddc vss stage_inv
xin2  ctl2  injn1b vddc vss stage_inv
xbuf2  injn1b injn1 vddc vss stage_inv
xin3  ctl3  fen1b vddc vss stage_inv
xbuf3  fen1b fen1 vddc vss stage_inv
xin4  ctl4  fhi1b vddc vss stage_inv
xbuf4  fhi1b fhi1 vddc vss stage_inv
xin5  ctl5  flo1b vddc vss stage_inv
xbuf5  flo1b flo1 vddc vss stage_inv
xin6  ctl6  cal2b vddc vss stage_inv
xbuf6  cal2b cal2 vddc vss stage_inv
xin7  ctl7  injp2b vddc vss stage_inv
xbuf7  injp2b injp2 vddc vss stage_inv
xin8  ctl8  injn2b vddc vss stage_inv
xbuf8  injn2b injn2 vddc vss stage_inv
xin9  ctl9  fen2b vddc vss stage_inv
xbuf9  fen2b fen2 vddc vss stage_inv
xin10 ctl10 fhi2b vddc vss stage_inv
xbuf10 fhi2b fhi2 vddc vss stage_inv
xin11 ctl11 flo2b vddc vss stage_inv
xbuf11 flo2b flo2 vddc vss stage_inv
xin12 ctl12 cal3b vddc vss stage_inv
xbuf12 cal3b cal3 vddc vss stage_inv
xin13 ctl13 injp3b vddc vss stage_inv
xbuf13 injp3b injp3 vddc vss stage_inv
xin14 ctl14 injn3b vddc vss stage_inv
xbuf14 injn3b injn3 vddc vss stage_inv
xin15 ctl15 fen3b vddc vss stage_inv
xbuf15 fen3b fen3 vddc vss stage_inv
xin16 ctl16 fhi3b vddc vss stage_inv
xbuf16 fhi3b fhi3 vddc vss stage_inv
xin17 ctl17 flo3b vddc vss stage_inv
xbuf17 flo3b flo3 vddc vss stage_inv
xin18 ctl18 dith0b vddc vss stage_inv
xbuf18 dith0b dith0 vddc vss stage_inv
xin19 ctl19 dith1b vddc vss stage_inv
xbuf19 dith1b dith1 vddc vss stage_inv
xin20 ctl20 dithenb vddc vss stage_inv
xbuf20 dithenb dithen vddc vss stage_inv

* ------------------------------------------------------------------------------
* pipeline
* ------------------------------------------------------------------------------
* Odd stages and the flash sample on p1, even stages on p2. Stages 4 to 6 take
* the stage-3 MDAC core without its calibration switching.
xs1 vdda vddc vss vinp vinn r1p r1n refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+   p1 p1e p2 lat1 cal1 injp1 injn1 fen1 fen1b fhi1 fhi1b flo1 flo1b dec0 dec1 stage1
xs2 vdda vddc vss r1p r1n r2p r2n refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+   p2 p2e p1 lat2 cal2 injp2 injn2 fen2 fen2b fhi2 fhi2b flo2 flo2b dec2 dec3 stage2
xs3 vdda vddc vss r2p r2n r3p r3n refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+   p1 p1e p2 lat1 cal3 injp3 injn3 fen3 fen3b fhi3 fhi3b flo3 flo3b dec4 dec5 stage3
xs4 vdda vddc vss r3p r3n r4p r4n refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+   p2 p2e p1 lat2 dec6 dec7 stage4
xs5 vdda vddc vss r4p r4n r5p r5n refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+   p1 p1e p2 lat1 dec8 dec9 stage4
xs6 vdda vddc vss r5p r5n r6p r6n refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+   p2 p2e p1 lat2 dec10 dec11 stage4
xfl vdda vss r6p r6n refp refn vcm vrst p1 p1e p2 lat1 dithen dith0 dith1 dec12 dec13 dec14 flash2

* ------------------------------------------------------------------------------
* reference and common-mode decoupling
* ------------------------------------------------------------------------------
xcref refp refn cap_cmim w=81.6u l=81.6u   $ 10 pF keeps the DAC kicks off the bench's reference leads
xcvcm vcm  vss  cap_cmim w=57.7u l=57.7u   $ 5 pF, vcm is a sampling level for every stage

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
xw0  p1    vss cparasitic c=40f
xw1  p1e   vss cparasitic c=40f
xw2  p2    vss cparasitic c=40f
xw3  p2e   vss cparasitic c=40f
xw4  lat1  vss cparasitic c=25f
xw5  lat2  vss cparasitic c=25f
xw6  vbp   vss cparasitic c=30f
xw7  vbpc  vss cparasitic c=30f
xw8  vbnc  vss cparasitic c=30f
xw9  vbn   vss cparasitic c=30f
xw10 vcmi  vss cparasitic c=30f
xw11 vrst  vss cparasitic c=30f
xw12 refp  vss cparasitic c=50f
xw13 refn  vss cparasitic c=50f
xw14 vcm   vss cparasitic c=50f
xw15 vinp  vss cparasitic c=10f
xw16 vinn  vss cparasitic c=10f
xw17 r1p   vss cparasitic c=8f
xw18 r1n   vss cparasitic c=8f
xw19 r2p   vss cparasitic c=8f
xw20 r2n   vss cparasitic c=8f
xw21 r3p   vss cparasitic c=8f
xw22 r3n   vss cparasitic c=8f
xw23 r4p   vss cparasitic c=8f
xw24 r4n   vss cparasitic c=8f
xw25 r5p   vss cparasitic c=8f
xw26 r5n   vss cparasitic c=8f
xw27 r6p   vss cparasitic c=8f
xw28 r6n   vss cparasitic c=8f
xw29 dec0  vss cparasitic c=10f
xw30 dec1  vss cparasitic c=10f
xw31 dec2  vss cparasitic c=10f
xw32 dec3  vss cparasitic c=10f
xw33 dec4  vss cparasitic c=10f
xw34 dec5  vss cparasitic c=10f
xw35 dec6  vss cparasitic c=10f
xw36 dec7  vss cparasitic c=10f
xw37 dec8  vss cparasitic c=10f
xw38 dec9  vss cparasitic c=10f
xw39 dec10 vss cparasitic c=10f
xw40 dec11 vss cparasitic c=10f
xw41 dec12 vss cparasitic c=10f
xw42 dec13 vss cparasitic c=10f
xw43 dec14 vss cparasitic c=10f
.ends bripipe
