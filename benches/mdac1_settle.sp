* mdac1_settle  stage-1 residue settling with the real clocks and stage 2
* ------------------------------------------------------------------------------
* mdac1_settle.sp  stage-1 residue settling, clock generator and stage-2 load
* ------------------------------------------------------------------------------
* Two quiet periods are followed by five samples: -0.475 V in a normal
* period, then +0.475, -0.475, +0.15 and -0.15 V, each after a sample of the
* opposite decision and each with its amplify phase stretched by holding the
* clock low for 50 ns more. The last is held low for 475 ns more, so that a
* tail slower than the other stretched phases, such as a booster doublet,
* shows against its final value. The input moves 5 ns into each amplify
* phase. The waveforms go to settle.txt for the post script.

.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include ../spice/clockgen.spice
.include ../spice/bias.spice

* ------------------------------------------------------------------------------
* supplies, bias and references
* ------------------------------------------------------------------------------
vsa   vdda 0 {vdd}
vsc   vddc 0 {vddc}
iref  vdda ibias 10u
xbias vdda 0 ibias vbp vbpc vbnc vbn vcmi vrst bias

vrp   refps 0 {0.55+vref/2}
rrp   refps refpl 10
lrp   refpl refp 1n
vrn   refns 0 {0.55-vref/2}
rrn   refns refnl 10
lrn   refnl refn 1n
xcref refp refn cap_cmim w=81.6u l=81.6u
vcms  vcms 0 0.55
rcm   vcms vcml 10
lcm   vcml vcm 1n
xccm  vcm 0 cap_cmim w=57.7u l=57.7u

* ------------------------------------------------------------------------------
* clock and input
* ------------------------------------------------------------------------------
vclk  clks 0 pwl(
+ 0 0  2n 0  2.5n {vddc}  27n {vddc}  27.5n 0  52n 0  52.5n {vddc}  77n {vddc}
+ 77.5n 0  102n 0  102.5n {vddc}  127n {vddc}  127.5n 0  152n 0  152.5n {vddc}
+ 177n {vddc}  177.5n 0  252n 0  252.5n {vddc}  277n {vddc}  277.5n 0  352n 0
+ 352.5n {vddc}  377n {vddc}  377.5n 0  452n 0  452.5n {vddc}  477n {vddc}
+ 477.5n 0  977n 0  977.5n {vddc}
+ )
rclk  clks clk 50
xwclk clk 0 cparasitic c=20f

vinp  inps 0 pwl(
+ 0 0.55  82n 0.55  82.5n 0.3125  132n 0.3125  132.5n 0.7875  182n 0.7875
+ 182.5n 0.3125  282n 0.3125  282.5n 0.625  382n 0.625  382.5n 0.475
+ )
vinn  inns 0 pwl(
+ 0 0.55  82n 0.55  82.5n 0.7875  132n 0.7875  132.5n 0.3125  182n 0.3125
+ 182.5n 0.7875  282n 0.7875  282.5n 0.475  382n 0.475  382.5n 0.625
+ )
rinp  inps vinp 50
rinn  inns vinn 50

* ------------------------------------------------------------------------------
* clock generator, stage 1 and stage 2
* ------------------------------------------------------------------------------
xclock vddc 0 clk p1 p1e p2 p2e lat1 lat2 lclk clockgen

xs1 vdda vddc 0 vinp vinn r1p r1n refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+   p1 p1e p2 lat1 0 0 0 0 vddc 0 vddc 0 vddc dec0 dec1 stage1
xs2 vdda vddc 0 r1p r1n r2p r2n refp refn vcm vcmi vrst vbp vbpc vbnc vbn
+   p2 p2e p1 lat2 0 0 0 0 vddc 0 vddc 0 vddc dec2 dec3 stage2

* ------------------------------------------------------------------------------
* loads of the blocks that are left out
* ------------------------------------------------------------------------------
* Stage 3 samples r2 on 50 fF of Cf, 50 fF of Cs and two comparators. The
* phase lines also carry four more MDACs, ten comparators and the flash.
xc3p  r2p 0 cap_cmim w=10u l=10u
xc3n  r2n 0 cap_cmim w=10u l=10u
xcp1  p1  0 cap_cmim w=10u l=10u
xcp1e p1e 0 cap_cmim w=10u l=10u
xcp2  p2  0 cap_cmim w=10u l=10u
xcp2e p2e 0 cap_cmim w=10u l=10u
xcl1  lat1 0 cap_cmim w=6u l=6u
xcl2  lat2 0 cap_cmim w=6u l=6u

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
xw0  p1    0 cparasitic c=40f
xw1  p1e   0 cparasitic c=40f
xw2  p2    0 cparasitic c=40f
xw3  p2e   0 cparasitic c=40f
xw4  lat1  0 cparasitic c=25f
xw5  lat2  0 cparasitic c=25f
xw6  vbp   0 cparasitic c=30f
xw7  vbpc  0 cparasitic c=30f
xw8  vbnc  0 cparasitic c=30f
xw9  vbn   0 cparasitic c=30f
xw10 vcmi  0 cparasitic c=30f
xw11 vrst  0 cparasitic c=30f
xw12 vinp  0 cparasitic c=10f
xw13 vinn  0 cparasitic c=10f
xw14 r1p   0 cparasitic c=8f
xw15 r1n   0 cparasitic c=8f
xw16 r2p   0 cparasitic c=8f
xw17 r2n   0 cparasitic c=8f
xw18 dec0  0 cparasitic c=10f
xw19 dec1  0 cparasitic c=10f
xw20 dec2  0 cparasitic c=10f
xw21 dec3  0 cparasitic c=10f
xw22 lclk  0 cparasitic c=20f

* start near the operating point, hold latches decided
.ic v(r1p)=0.55 v(r1n)=0.55 v(xs1.xmdac.ctrl)=0.36
.ic v(r2p)=0.55 v(r2n)=0.55 v(xs2.xmdac.ctrl)=0.36
.ic v(dec0)=0 v(dec1)=0 v(dec2)=0 v(dec3)=0

.control
set num_threads=1
set norefvalue
save v(xs1.xmdac.fbt) v(r1p) v(r1n) v(vinp) v(vinn) v(dec0) v(dec1)
tran 50p 980n 0 100p
let vd = v(r1p) - v(r1n)
let vin = v(vinp) - v(vinn)
wrdata settle.txt v(xs1.xmdac.fbt) vd vin v(dec0) v(dec1)
.endc
.end
