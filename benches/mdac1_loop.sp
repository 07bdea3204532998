* mdac1_loop  stage-1 differential and common-mode loop gain
* ------------------------------------------------------------------------------
* mdac1_loop.sp  stage-1 loop gains from a settled amplify phase
* ------------------------------------------------------------------------------
* A transient runs four periods and ends in a long amplify phase. The floating
* nodes are then held at their settled values through 1 TH inductors, whose
* series resistors drop from 1 Gohm to 1 ohm only for the operating point of
* the AC runs. injp and injn are both high, which opens the MDAC's own feedback
* and sense switches; copies of those switches outside the cell close the
* loops through Tian probes instead. The open switches stay in place, so the
* probed loops carry their junction capacitance twice, which errs low.

* reltol is relaxed to 1e-3 and the step limit raised to 0.5 ns. At tt no
* figure moved in its last printed digit, and the run takes a fifth of the
* time.
.option reltol=1e-3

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
* phases and input
* ------------------------------------------------------------------------------
vp1 p1s 0 pwl(
+ 0 0  1n 0  1.1n {vddc}  25.5n {vddc}  25.6n 0  51n 0
+ 51.1n {vddc}  75.5n {vddc}  75.6n 0  101n 0  101.1n {vddc}  125.5n {vddc}
+ 125.6n 0  151n 0  151.1n {vddc}  175.5n {vddc}  175.6n 0
+ )
vp1e p1es 0 pwl(
+ 0 0  1n 0  1.1n {vddc}  25.2n {vddc}  25.3n 0  51n 0
+ 51.1n {vddc}  75.2n {vddc}  75.3n 0  101n 0  101.1n {vddc}  125.2n {vddc}
+ 125.3n 0  151n 0  151.1n {vddc}  175.2n {vddc}  175.3n 0
+ )
vp2 p2s 0 pwl(
+ 0 {vddc}  0.5n {vddc}  0.6n 0  26n 0  26.1n {vddc}  50.5n {vddc}
+ 50.6n 0  76n 0  76.1n {vddc}  100.5n {vddc}  100.6n 0  126n 0
+ 126.1n {vddc}  150.5n {vddc}  150.6n 0  176n 0  176.1n {vddc}
+ )
vp2e p2es 0 pwl(
+ 0 {vddc}  0.2n {vddc}  0.3n 0  26n 0  26.1n {vddc}  50.2n {vddc}
+ 50.3n 0  76n 0  76.1n {vddc}  100.2n {vddc}  100.3n 0  126n 0
+ 126.1n {vddc}  150.2n {vddc}  150.3n 0  176n 0  176.1n {vddc}
+ )
vp1b p1bs 0 pwl(
+ 0 {vddc}  1n {vddc}  1.1n 0  25.5n 0  25.6n {vddc}  51n {vddc}
+ 51.1n 0  75.5n 0  75.6n {vddc}  101n {vddc}  101.1n 0  125.5n 0
+ 125.6n {vddc}  151n {vddc}  151.1n 0  175.5n 0  175.6n {vddc}
+ )
vp2b p2bs 0 pwl(
+ 0 0  0.5n 0  0.6n {vddc}  26n {vddc}  26.1n 0  50.5n 0
+ 50.6n {vddc}  76n {vddc}  76.1n 0  100.5n 0  100.6n {vddc}  126n {vddc}
+ 126.1n 0  150.5n 0  150.6n {vddc}  176n {vddc}  176.1n 0
+ )
vdz dzs 0 pwl(
+ 0 {vddc}  0.5n {vddc}  0.6n 0  27.5n 0  27.6n {vddc}  50.5n {vddc}
+ 50.6n 0  77.5n 0  77.6n {vddc}  100.5n {vddc}  100.6n 0  127.5n 0
+ 127.6n {vddc}  150.5n {vddc}  150.6n 0  177.5n 0  177.6n {vddc}
+ )
vd2 d2s 0 pwl(
+ 0 0  2.5n 0  2.6n {vddc}  25.5n {vddc}  25.6n 0  52.5n 0
+ 52.6n {vddc}  75.5n {vddc}  75.6n 0  102.5n 0  102.6n {vddc}  125.5n {vddc}
+ 125.6n 0  152.5n 0  152.6n {vddc}  175.5n {vddc}  175.6n 0
+ )
rp1   p1s  p1  50
rp1e  p1es p1e 50
rp2   p2s  p2  50
rp2e  p2es p2e 50
rp1b  p1bs p1b 50
rp2b  p2bs p2b 50
rdz   dzs  dzero 50
rd2   d2s  d2  50
vinp  inps 0 0.55
vinn  inns 0 0.55
rinp  inps inp 50
rinn  inns inn 50
xwip  inp 0 cparasitic c=5f
xwin  inn 0 cparasitic c=5f

* ------------------------------------------------------------------------------
* stage 1 in loop-test mode, decision D = 0
* ------------------------------------------------------------------------------
xdut  vdda vddc 0 inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
+     p1 p1e p2 0 vddc vddc dzero 0 0 dzero mdac1
xwop  outp 0 cparasitic c=10f
xwon  outn 0 cparasitic c=10f

* feedback path: Tian probe, then a copy of mdac1_tgl
vfp   xfp outp dc 0 ac 0
ifp   0 xfp dc 0 ac 0
xfpn  xfp p2  xdut.botfp 0    sg13_lv_nmos w=12u l=0.26u ng=2
xfpp  xfp p2b xdut.botfp vdda sg13_lv_pmos w=24u l=0.26u ng=4
vfn   xfn outn dc 0 ac 0
ifn   0 xfn dc 0 ac 0
xfnn  xfn p2  xdut.botfn 0    sg13_lv_nmos w=12u l=0.26u ng=2
xfnp  xfn p2b xdut.botfn vdda sg13_lv_pmos w=24u l=0.26u ng=4

* common-mode sense path: Tian probe, then a copy of the cmfb sense switch
vsp   xsp outp dc 0 ac 0
isp   0 xsp dc 0 ac 0
xspn  xsp vddc xdut.xcmfb.sensep 0    sg13_lv_nmos w=2u l=0.26u ng=1
xspp  xsp 0    xdut.xcmfb.sensep vdda sg13_lv_pmos w=4u l=0.26u ng=1
vsn   xsn outn dc 0 ac 0
isn   0 xsn dc 0 ac 0
xsnn  xsn vddc xdut.xcmfb.sensen 0    sg13_lv_nmos w=2u l=0.26u ng=1
xsnp  xsn 0    xdut.xcmfb.sensen vdda sg13_lv_pmos w=4u l=0.26u ng=1

* ------------------------------------------------------------------------------
* stage-2 load
* ------------------------------------------------------------------------------
xnext vdda vddc 0 outp outn out2p out2n refp refn vcm vcmi vbp vbpc vbnc vbn
+     p2 p2e p1 0 0 0 d2 0 0 d2 mdac2
xc2p  out2p 0 cap_cmim w=10u l=10u
xc2n  out2n 0 cap_cmim w=10u l=10u

* stage-2 comparator inputs: sample on p2, return to vcm on p1, through copies
* of mdac1_tgs, which the drawn mdac1's flat extracted netlist does not define
.subckt cmp_tgs a b en enb vdda vss
xn     a en b vss sg13_lv_nmos w=6u l=0.26u ng=1
xp     a enb b vdda sg13_lv_pmos w=12u l=0.26u ng=2
.ends cmp_tgs
xtsp  outp cmpp p2 p2b vdda 0 cmp_tgs
xtsn  outn cmpn p2 p2b vdda 0 cmp_tgs
xtrp  vcm  cmpp p1 p1b vdda 0 cmp_tgs
xtrn  vcm  cmpn p1 p1b vdda 0 cmp_tgs
xk1p  cmpp vcm cap_cmim w=4u l=4u                        $ 74 fF a side, two comparators of 35 fF
xk2p  cmpp vcm cap_cmim w=4u l=4u
xk3p  cmpp vcm cap_cmim w=4u l=4u
xk1n  cmpn vcm cap_cmim w=4u l=4u
xk2n  cmpn vcm cap_cmim w=4u l=4u
xk3n  cmpn vcm cap_cmim w=4u l=4u

* ------------------------------------------------------------------------------
* holds for the floating nodes
* ------------------------------------------------------------------------------
rhoutp   outp        houtp_a 1e9
lhoutp   houtp_a houtp_b 1e12
vhoutp   houtp_b 0 0.5
rhoutn   outn        houtn_a 1e9
lhoutn   houtn_a houtn_b 1e12
vhoutn   houtn_b 0 0.5
rhsump   xdut.sump   hsump_a 1e9
lhsump   hsump_a hsump_b 1e12
vhsump   hsump_b 0 0.5
rhsumn   xdut.sumn   hsumn_a 1e9
lhsumn   hsumn_a hsumn_b 1e12
vhsumn   hsumn_b 0 0.5
rhctrl   xdut.ctrl   hctrl_a 1e9
lhctrl   hctrl_a hctrl_b 1e12
vhctrl   hctrl_b 0 0.5
rhout2p  out2p       hout2p_a 1e9
lhout2p  hout2p_a hout2p_b 1e12
vhout2p  hout2p_b 0 0.5
rhout2n  out2n       hout2n_a 1e9
lhout2n  hout2n_a hout2n_b 1e12
vhout2n  hout2n_b 0 0.5
rhctrl2  xnext.ctrl  hctrl2_a 1e9
lhctrl2  hctrl2_a hctrl2_b 1e12
vhctrl2  hctrl2_b 0 0.5

.ic v(outp)=0.55 v(outn)=0.55 v(xdut.ctrl)=0.36
.ic v(out2p)=0.55 v(out2n)=0.55 v(xnext.ctrl)=0.36

.control
set num_threads=1
set norefvalue
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.ctrl) v(xdut.xota.foldp) v(xdut.xota.foldn) v(xdut.xota.gatep) v(xdut.xota.gaten) v(xdut.xota.tail) v(xdut.xota.loadp) v(xdut.xota.loadn) v(xdut.botap) v(xdut.botbp) v(out2p) v(out2n) v(xnext.ctrl)
save v(xfp) v(xfn) v(xsp) v(xsn) i(vfp) i(vfn) i(vsp) i(vsn)

* settle the amplify phase
tran 50p 276.0n 0 500p
let last = length(time) - 1
let end_outp = v(outp)[last]
let end_outn = v(outn)[last]
let end_sump = v(xdut.sump)[last]
let end_sumn = v(xdut.sumn)[last]
let end_ctrl = v(xdut.ctrl)[last]
let end_out2p = v(out2p)[last]
let end_out2n = v(out2n)[last]
let end_ctrl2 = v(xnext.ctrl)[last]
let tw0 = v(outp)[last]
let tw1 = v(outn)[last]
let tw2 = v(xdut.sump)[last]
let tw3 = v(xdut.sumn)[last]
let tw4 = v(xdut.ctrl)[last]
let tw5 = v(xdut.xota.foldp)[last]
let tw6 = v(xdut.xota.foldn)[last]
let tw7 = v(xdut.xota.gatep)[last]
let tw8 = v(xdut.xota.gaten)[last]
let tw9 = v(xdut.xota.tail)[last]
let tw10 = v(xdut.xota.loadp)[last]
let tw11 = v(xdut.xota.loadn)[last]
let tw12 = v(xdut.botap)[last]
let tw13 = v(xdut.botbp)[last]

* hold the floating nodes there
alter vhoutp dc = end_outp
alter rhoutp = 1
alter vhoutn dc = end_outn
alter rhoutn = 1
alter vhsump dc = end_sump
alter rhsump = 1
alter vhsumn dc = end_sumn
alter rhsumn = 1
alter vhctrl dc = end_ctrl
alter rhctrl = 1
alter vhout2p dc = end_out2p
alter rhout2p = 1
alter vhout2n dc = end_out2n
alter rhout2n = 1
alter vhctrl2 dc = end_ctrl2
alter rhctrl2 = 1
op
let shift = 0
let shift = max(shift, abs(v(outp) - tran1.tw0))
let shift = max(shift, abs(v(outn) - tran1.tw1))
let shift = max(shift, abs(v(xdut.sump) - tran1.tw2))
let shift = max(shift, abs(v(xdut.sumn) - tran1.tw3))
let shift = max(shift, abs(v(xdut.ctrl) - tran1.tw4))
let shift = max(shift, abs(v(xdut.xota.foldp) - tran1.tw5))
let shift = max(shift, abs(v(xdut.xota.foldn) - tran1.tw6))
let shift = max(shift, abs(v(xdut.xota.gatep) - tran1.tw7))
let shift = max(shift, abs(v(xdut.xota.gaten) - tran1.tw8))
let shift = max(shift, abs(v(xdut.xota.tail) - tran1.tw9))
let shift = max(shift, abs(v(xdut.xota.loadp) - tran1.tw10))
let shift = max(shift, abs(v(xdut.xota.loadn) - tran1.tw11))
let shift = max(shift, abs(v(xdut.botap) - tran1.tw12))
let shift = max(shift, abs(v(xdut.botbp) - tran1.tw13))
let bias_shift = 1000*shift
echo "bias_shift_mv = $&bias_shift"

* differential loop through the feedback switches
alter vfp acmag = 1
alter vfn acmag = -1
ac dec 20 10k 10g
let dv1 = (v(xfp)-v(xfn))/2
let di1 = (i(vfp)-i(vfn))/2
alter vfp acmag = 0
alter vfn acmag = 0
alter ifp acmag = 1
alter ifn acmag = -1
ac dec 20 10k 10g
let dv2 = (v(xfp)-v(xfn))/2
let di2 = (i(vfp)-i(vfn))/2
let tdiff = -1/(1 - 1/(2*(ac1.di1*dv2 - ac1.dv1*di2) + ac1.dv1 + di2))
wrdata loop_diff.txt tdiff
alter ifp acmag = 0
alter ifn acmag = 0

* common-mode loop through the sense switches
alter vsp acmag = 1
alter vsn acmag = 1
ac dec 20 10k 10g
let cv1 = (v(xsp)+v(xsn))/2
let ci1 = (i(vsp)+i(vsn))/2
alter vsp acmag = 0
alter vsn acmag = 0
alter isp acmag = 1
alter isn acmag = 1
ac dec 20 10k 10g
let cv2 = (v(xsp)+v(xsn))/2
let ci2 = (i(vsp)+i(vsn))/2
let tcm = -1/(1 - 1/(2*(ac3.ci1*cv2 - ac3.cv1*ci2) + ac3.cv1 + ci2))
wrdata loop_cm.txt tcm
.endc
.end
