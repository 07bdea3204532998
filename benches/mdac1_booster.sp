* mdac1_booster  stage-1 booster loops at zero and full-scale residue
* ------------------------------------------------------------------------------
* mdac1_booster.sp  stage-1 loop gains with the booster loops
* ------------------------------------------------------------------------------
* This is mdac1_loop with each booster loop broken as well. The break hands
* the cascode xdut.xota.xmn1 or xmn2 to a copy by its schematic name, so the
* bench runs on the schematic cell only: the drawn cell's extraction splits
* each cascode into its 16 fingers under other names.
* One transient ends two stretched amplify phases, the first with zero input
* and D = 0 (residue zero, at 200 ns), the second with +0.525 V and D = +1
* (residue about +0.55 V, outputs beyond vcm +- 0.25 V, at 300 ns). For each,
* the floating nodes are held at their values from that instant through 1 TH
* inductors, whose series resistors drop from 1 Gohm to 1 ohm only for the
* operating point of the AC runs, and the decision lines and inputs take the
* same instant's levels as their DC values.
* injp and injn are both high, which opens the MDAC's own feedback and sense
* switches, and copies of those switches outside the cell close the loops
* through Tian probes instead. The open switches stay in place, so the probed
* loops carry their junction capacitance twice, which errs low.
* Each booster loop is broken at its cascode gate by handing the cascode over
* to a copy outside the cell whose gate sits behind a Tian probe. The copy
* runs at mult = 1e-6 until then, and the cell's own device at 1e-6 while the
* copy stands in, so the circuit is the same either way.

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
* phases, decisions and input
* ------------------------------------------------------------------------------
* dlp and dhn set D = 0 up to 200 ns, dlp and dhp set D = +1 after it.
vp1 p1s 0 pwl(
+ 0 0  1n 0  1.1n {vddc}  25.5n {vddc}  25.6n 0  51n 0  51.1n {vddc}
+ 75.5n {vddc}  75.6n 0  101n 0  101.1n {vddc}  125.5n {vddc}  125.6n 0  201n 0
+ 201.1n {vddc}  225.5n {vddc}  225.6n 0
+ )
vp1e p1es 0 pwl(
+ 0 0  1n 0  1.1n {vddc}  25.2n {vddc}  25.3n 0  51n 0  51.1n {vddc}
+ 75.2n {vddc}  75.3n 0  101n 0  101.1n {vddc}  125.2n {vddc}  125.3n 0  201n 0
+ 201.1n {vddc}  225.2n {vddc}  225.3n 0
+ )
vp2 p2s 0 pwl(
+ 0 {vddc}  0.5n {vddc}  0.6n 0  26n 0  26.1n {vddc}  50.5n {vddc}  50.6n 0
+ 76n 0  76.1n {vddc}  100.5n {vddc}  100.6n 0  126n 0  126.1n {vddc}  200.5n {vddc}
+ 200.6n 0  226n 0  226.1n {vddc}
+ )
vp2e p2es 0 pwl(
+ 0 {vddc}  0.2n {vddc}  0.3n 0  26n 0  26.1n {vddc}  50.2n {vddc}  50.3n 0
+ 76n 0  76.1n {vddc}  100.2n {vddc}  100.3n 0  126n 0  126.1n {vddc}  200.2n {vddc}
+ 200.3n 0  226n 0  226.1n {vddc}
+ )
vp1b p1bs 0 pwl(
+ 0 {vddc}  1n {vddc}  1.1n 0  25.5n 0  25.6n {vddc}  51n {vddc}  51.1n 0
+ 75.5n 0  75.6n {vddc}  101n {vddc}  101.1n 0  125.5n 0  125.6n {vddc}  201n {vddc}
+ 201.1n 0  225.5n 0  225.6n {vddc}
+ )
vp2b p2bs 0 pwl(
+ 0 0  0.5n 0  0.6n {vddc}  26n {vddc}  26.1n 0  50.5n 0  50.6n {vddc}
+ 76n {vddc}  76.1n 0  100.5n 0  100.6n {vddc}  126n {vddc}  126.1n 0  200.5n 0
+ 200.6n {vddc}  226n {vddc}  226.1n 0
+ )
vdlp dlps 0 dc {vddc} pwl(
+ 0 {vddc}  0.5n {vddc}  0.6n 0  27.5n 0  27.6n {vddc}  50.5n {vddc}  50.6n 0
+ 77.5n 0  77.6n {vddc}  100.5n {vddc}  100.6n 0  127.5n 0  127.6n {vddc}  200.5n {vddc}
+ 200.6n 0  227.5n 0  227.6n {vddc}
+ )
vdhn dhns 0 dc {vddc} pwl(
+ 0 {vddc}  0.5n {vddc}  0.6n 0  27.5n 0  27.6n {vddc}  50.5n {vddc}  50.6n 0
+ 77.5n 0  77.6n {vddc}  100.5n {vddc}  100.6n 0  127.5n 0  127.6n {vddc}  200.5n {vddc}
+ 200.6n 0
+ )
vdhp dhps 0 dc 0 pwl(
+ 0 0  227.5n 0  227.6n {vddc}
+ )
vd2 d2s 0 pwl(
+ 0 0  2.5n 0  2.6n {vddc}  25.5n {vddc}  25.6n 0  52.5n 0  52.6n {vddc}
+ 75.5n {vddc}  75.6n 0  102.5n 0  102.6n {vddc}  125.5n {vddc}  125.6n 0  202.5n 0
+ 202.6n {vddc}  225.5n {vddc}  225.6n 0
+ )
rp1   p1s  p1  50
rp1e  p1es p1e 50
rp2   p2s  p2  50
rp2e  p2es p2e 50
rp1b  p1bs p1b 50
rp2b  p2bs p2b 50
rdlp  dlps dlp 50
rdhn  dhns dhn 50
rdhp  dhps dhp 50
rd2   d2s  d2  50
vinp  inps 0 dc 0.55 pwl(0 0.55  200.6n 0.55  200.7n 0.8125)
vinn  inns 0 dc 0.55 pwl(0 0.55  200.6n 0.55  200.7n 0.2875)
rinp  inps inp 50
rinn  inns inn 50
xwip  inp 0 cparasitic c=5f
xwin  inn 0 cparasitic c=5f

* ------------------------------------------------------------------------------
* stage 1 in loop-test mode
* ------------------------------------------------------------------------------
xdut  vdda vddc 0 inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
+     p1 p1e p2 0 vddc vddc dlp 0 dhp dhn mdac1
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

* booster paths: Tian probe from the booster output to a copy of the cascode
vgp   xgp xdut.xota.gatep dc 0 ac 0
igp   0 xgp dc 0 ac 0
xcasp outp xgp xdut.xota.foldp 0 sg13_lv_nmos w=80u l=0.5u ng=16
vgn   xgn xdut.xota.gaten dc 0 ac 0
ign   0 xgn dc 0 ac 0
xcasn outn xgn xdut.xota.foldn 0 sg13_lv_nmos w=80u l=0.5u ng=16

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
rhoutp    outp        houtp_a 1e9
lhoutp    houtp_a houtp_b 1e12
vhoutp    houtp_b 0 0.5
rhoutn    outn        houtn_a 1e9
lhoutn    houtn_a houtn_b 1e12
vhoutn    houtn_b 0 0.5
rhsump    xdut.sump   hsump_a 1e9
lhsump    hsump_a hsump_b 1e12
vhsump    hsump_b 0 0.5
rhsumn    xdut.sumn   hsumn_a 1e9
lhsumn    hsumn_a hsumn_b 1e12
vhsumn    hsumn_b 0 0.5
rhctrl    xdut.ctrl   hctrl_a 1e9
lhctrl    hctrl_a hctrl_b 1e12
vhctrl    hctrl_b 0 0.5
rhout2p   out2p       hout2p_a 1e9
lhout2p   hout2p_a hout2p_b 1e12
vhout2p   hout2p_b 0 0.5
rhout2n   out2n       hout2n_a 1e9
lhout2n   hout2n_a hout2n_b 1e12
vhout2n   hout2n_b 0 0.5
rhctrl2   xnext.ctrl  hctrl2_a 1e9
lhctrl2   hctrl2_a hctrl2_b 1e12
vhctrl2   hctrl2_b 0 0.5

.ic v(outp)=0.55 v(outn)=0.55 v(xdut.ctrl)=0.36
.ic v(out2p)=0.55 v(out2n)=0.55 v(xnext.ctrl)=0.36

.control
set num_threads=1
set norefvalue
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.ctrl) v(xdut.xota.foldp)
save v(xdut.xota.foldn) v(xdut.xota.gatep) v(xdut.xota.gaten)
save v(xdut.xota.tail) v(xdut.xota.loadp) v(xdut.xota.loadn) v(xdut.botap)
save v(xdut.botbp) v(out2p) v(out2n) v(xnext.ctrl) v(vddc)
save v(xfp) v(xfn) v(xsp) v(xsn) v(xgp) v(xgn) i(vfp) i(vfn) i(vsp) i(vsn) i(vgp) i(vgn)

* booster copies idle
alter @n.xcasp.nsg13_lv_nmos[mult] = 1e-6
alter @n.xcasn.nsg13_lv_nmos[mult] = 1e-6

* settle both amplify phases
tran 50p 300n 0 500p
* Values are taken by index, since meas would print each one as a figure.
let zero_index = floor(mean(time lt 200e-9) * length(time) + 0.5)
let full_index = length(time) - 1
let zero_outp = v(outp)[zero_index]
let zero_outn = v(outn)[zero_index]
let zero_sump = v(xdut.sump)[zero_index]
let zero_sumn = v(xdut.sumn)[zero_index]
let zero_ctrl = v(xdut.ctrl)[zero_index]
let zero_foldp = v(xdut.xota.foldp)[zero_index]
let zero_foldn = v(xdut.xota.foldn)[zero_index]
let zero_gatep = v(xdut.xota.gatep)[zero_index]
let zero_gaten = v(xdut.xota.gaten)[zero_index]
let zero_tail = v(xdut.xota.tail)[zero_index]
let zero_loadp = v(xdut.xota.loadp)[zero_index]
let zero_loadn = v(xdut.xota.loadn)[zero_index]
let zero_botap = v(xdut.botap)[zero_index]
let zero_botbp = v(xdut.botbp)[zero_index]
let zero_out2p = v(out2p)[zero_index]
let zero_out2n = v(out2n)[zero_index]
let zero_ctrl2 = v(xnext.ctrl)[zero_index]
let full_outp = v(outp)[full_index]
let full_outn = v(outn)[full_index]
let full_sump = v(xdut.sump)[full_index]
let full_sumn = v(xdut.sumn)[full_index]
let full_ctrl = v(xdut.ctrl)[full_index]
let full_foldp = v(xdut.xota.foldp)[full_index]
let full_foldn = v(xdut.xota.foldn)[full_index]
let full_gatep = v(xdut.xota.gatep)[full_index]
let full_gaten = v(xdut.xota.gaten)[full_index]
let full_tail = v(xdut.xota.tail)[full_index]
let full_loadp = v(xdut.xota.loadp)[full_index]
let full_loadn = v(xdut.xota.loadn)[full_index]
let full_botap = v(xdut.botap)[full_index]
let full_botbp = v(xdut.botbp)[full_index]
let full_out2p = v(out2p)[full_index]
let full_out2n = v(out2n)[full_index]
let full_ctrl2 = v(xnext.ctrl)[full_index]
let high = v(vddc)[0]
let worst_shift = 0

foreach case zero full
  setplot tran1

  * hold the floating nodes at this instant
  alter vhoutp dc = {$case}_outp
  alter rhoutp = 1
  alter vhoutn dc = {$case}_outn
  alter rhoutn = 1
  alter vhsump dc = {$case}_sump
  alter rhsump = 1
  alter vhsumn dc = {$case}_sumn
  alter rhsumn = 1
  alter vhctrl dc = {$case}_ctrl
  alter rhctrl = 1
  alter vhout2p dc = {$case}_out2p
  alter rhout2p = 1
  alter vhout2n dc = {$case}_out2n
  alter rhout2n = 1
  alter vhctrl2 dc = {$case}_ctrl2
  alter rhctrl2 = 1
  op
  let shift = 0
  let shift = max(shift, abs(v(outp) - tran1.{$case}_outp))
  let shift = max(shift, abs(v(outn) - tran1.{$case}_outn))
  let shift = max(shift, abs(v(xdut.sump) - tran1.{$case}_sump))
  let shift = max(shift, abs(v(xdut.sumn) - tran1.{$case}_sumn))
  let shift = max(shift, abs(v(xdut.ctrl) - tran1.{$case}_ctrl))
  let shift = max(shift, abs(v(xdut.xota.foldp) - tran1.{$case}_foldp))
  let shift = max(shift, abs(v(xdut.xota.foldn) - tran1.{$case}_foldn))
  let shift = max(shift, abs(v(xdut.xota.gatep) - tran1.{$case}_gatep))
  let shift = max(shift, abs(v(xdut.xota.gaten) - tran1.{$case}_gaten))
  let shift = max(shift, abs(v(xdut.xota.tail) - tran1.{$case}_tail))
  let shift = max(shift, abs(v(xdut.xota.loadp) - tran1.{$case}_loadp))
  let shift = max(shift, abs(v(xdut.xota.loadn) - tran1.{$case}_loadn))
  let shift = max(shift, abs(v(xdut.botap) - tran1.{$case}_botap))
  let shift = max(shift, abs(v(xdut.botbp) - tran1.{$case}_botbp))
  let tran1.worst_shift = max(tran1.worst_shift, shift)

  * differential loop through the feedback switches
  alter vfp acmag = 1
  alter vfn acmag = -1
  ac dec 20 10k 10g
  let dv1 = (v(xfp)-v(xfn))/2
  let di1 = (i(vfp)-i(vfn))/2
  set first = $curplot
  alter vfp acmag = 0
  alter vfn acmag = 0
  alter ifp acmag = 1
  alter ifn acmag = -1
  ac dec 20 10k 10g
  let dv2 = (v(xfp)-v(xfn))/2
  let di2 = (i(vfp)-i(vfn))/2
  let tdiff = -1/(1 - 1/(2*({$first}.di1*dv2 - {$first}.dv1*di2) + {$first}.dv1 + di2))
  wrdata loop_diff_{$case}.txt tdiff
  alter ifp acmag = 0
  alter ifn acmag = 0

  * common-mode loop through the sense switches
  alter vsp acmag = 1
  alter vsn acmag = 1
  ac dec 20 10k 10g
  let cv1 = (v(xsp)+v(xsn))/2
  let ci1 = (i(vsp)+i(vsn))/2
  set first = $curplot
  alter vsp acmag = 0
  alter vsn acmag = 0
  alter isp acmag = 1
  alter isn acmag = 1
  ac dec 20 10k 10g
  let cv2 = (v(xsp)+v(xsn))/2
  let ci2 = (i(vsp)+i(vsn))/2
  let tcm = -1/(1 - 1/(2*({$first}.ci1*cv2 - {$first}.cv1*ci2) + {$first}.cv1 + ci2))
  wrdata loop_cm_{$case}.txt tcm
  alter isp acmag = 0
  alter isn acmag = 0

  * booster loop of the positive side, cascode handed to its copy
  alter @n.xdut.xota.xmn1.nsg13_lv_nmos[mult] = 1e-6
  alter @n.xcasp.nsg13_lv_nmos[mult] = 1
  op
  let shift = 0
  let shift = max(shift, abs(v(outp) - tran1.{$case}_outp))
  let shift = max(shift, abs(v(outn) - tran1.{$case}_outn))
  let shift = max(shift, abs(v(xdut.xota.foldp) - tran1.{$case}_foldp))
  let shift = max(shift, abs(v(xdut.xota.gatep) - tran1.{$case}_gatep))
  let tran1.worst_shift = max(tran1.worst_shift, shift)
  alter vgp acmag = 1
  ac dec 20 10k 10g
  let bv1 = v(xgp)
  let bi1 = i(vgp)
  set first = $curplot
  alter vgp acmag = 0
  alter igp acmag = 1
  ac dec 20 10k 10g
  let bv2 = v(xgp)
  let bi2 = i(vgp)
  let tboost = -1/(1 - 1/(2*({$first}.bi1*bv2 - {$first}.bv1*bi2) + {$first}.bv1 + bi2))
  wrdata loop_boostp_{$case}.txt tboost
  alter igp acmag = 0
  alter @n.xdut.xota.xmn1.nsg13_lv_nmos[mult] = 1
  alter @n.xcasp.nsg13_lv_nmos[mult] = 1e-6

  * booster loop of the negative side, cascode handed to its copy
  alter @n.xdut.xota.xmn2.nsg13_lv_nmos[mult] = 1e-6
  alter @n.xcasn.nsg13_lv_nmos[mult] = 1
  op
  let shift = 0
  let shift = max(shift, abs(v(outp) - tran1.{$case}_outp))
  let shift = max(shift, abs(v(outn) - tran1.{$case}_outn))
  let shift = max(shift, abs(v(xdut.xota.foldn) - tran1.{$case}_foldn))
  let shift = max(shift, abs(v(xdut.xota.gaten) - tran1.{$case}_gaten))
  let tran1.worst_shift = max(tran1.worst_shift, shift)
  alter vgn acmag = 1
  ac dec 20 10k 10g
  let bv1 = v(xgn)
  let bi1 = i(vgn)
  set first = $curplot
  alter vgn acmag = 0
  alter ign acmag = 1
  ac dec 20 10k 10g
  let bv2 = v(xgn)
  let bi2 = i(vgn)
  let tboost = -1/(1 - 1/(2*({$first}.bi1*bv2 - {$first}.bv1*bi2) + {$first}.bv1 + bi2))
  wrdata loop_boostn_{$case}.txt tboost
  alter ign acmag = 0
  alter @n.xdut.xota.xmn2.nsg13_lv_nmos[mult] = 1
  alter @n.xcasn.nsg13_lv_nmos[mult] = 1e-6

  * the full-residue levels take over after the first pass
  alter vdhn dc = 0
  alter vdhp dc = tran1.high
  alter vinp dc = 0.8125
  alter vinn dc = 0.2875
end

setplot tran1
let bias_shift = 1000*worst_shift
let full_residue = 1000*(full_outp - full_outn)
echo "bias_shift_mv = $&bias_shift"
echo "full_residue_mv = $&full_residue"
.endc
.end
