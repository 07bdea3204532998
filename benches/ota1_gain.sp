* ota1_gain  stage-1 OTA gain at zero and full output swing
* ------------------------------------------------------------------------------
* ota1_gain.sp  stage-1 OTA low-frequency gain inside mdac1
* ------------------------------------------------------------------------------
* The OTA is measured in its own MDAC with decision D = +1. A transient ends in
* a long amplify phase with the residue at zero (input +0.25 V) or at full
* swing (input 0 V, outputs at vcm -+ 0.25 V). The floating nodes are then held
* at their settled values through 1 TH inductors, whose series resistors drop
* to 1 ohm only for the operating point of the AC run. The reference lines
* carry the AC signal, and the gain is the differential output over the
* differential voltage between the summing nodes at 1 kHz, where the holds
* are open. Run by make ota-gain, models and corner from the make target.

.include ../spice/mdac1.spice
.include ../spice/bias.spice

.param input = 0.25

* ------------------------------------------------------------------------------
* supplies, bias and references
* ------------------------------------------------------------------------------
vsa   vdda 0 {vdd}
vsc   vddc 0 {vddc}
iref  vdda ibias 10u
xbias vdda 0 ibias vbp vbpc vbnc vbn vcmi vrst bias

vrp   refps 0 dc {0.55+vref/2} ac 0.5
rrp   refps refpl 10
lrp   refpl refp 1n
vrn   refns 0 dc {0.55-vref/2} ac -0.5
rrn   refns refnl 10
lrn   refnl refn 1n
xcref refp refn cap_cmim w=81.6u l=81.6u
vcms  vcms 0 0.55
rcm   vcms vcml 10
lcm   vcml vcm 1n
xccm  vcm 0 cap_cmim w=57.7u l=57.7u

* ------------------------------------------------------------------------------
* phases, decision and input
* ------------------------------------------------------------------------------
* One sampling phase, then amplify to the end. Every source starts in the
* amplify state, because the AC run takes its levels from time zero. D = +1
* puts Cs_a and Cs_b on refp on the positive side, so the reference signal
* reaches the summing nodes differentially.
vp1   p1s  0 pwl(0 0  1n 0  1.1n {vddc}  25.5n {vddc}  25.6n 0)
vp1e  p1es 0 pwl(0 0  1n 0  1.1n {vddc}  25.2n {vddc}  25.3n 0)
vp2   p2s  0 pwl(0 {vddc}  0.5n {vddc}  0.6n 0  26n 0  26.1n {vddc})
vdp   dps  0 pwl(0 {vddc}  0.5n {vddc}  0.6n 0  27.5n 0  27.6n {vddc})
rp1   p1s  p1  50
rp1e  p1es p1e 50
rp2   p2s  p2  50
rdp   dps  dp  50
vinp  inps 0 {0.55+input/2}
vinn  inns 0 {0.55-input/2}
rinp  inps inp 50
rinn  inns inn 50

xdut  vdda vddc 0 inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
+     p1 p1e p2 0 0 0 dp 0 dp 0 mdac1
xc2p  outp 0 cap_cmim w=14u l=14u                       $ stage 2 and its comparators
xc2n  outn 0 cap_cmim w=14u l=14u

* ------------------------------------------------------------------------------
* holds for the floating nodes
* ------------------------------------------------------------------------------
rhoutp   outp      houtp_a 1e9
lhoutp   houtp_a   houtp_b 1e12
vhoutp   houtp_b   0 0.5
rhoutn   outn      houtn_a 1e9
lhoutn   houtn_a   houtn_b 1e12
vhoutn   houtn_b   0 0.5
rhsump   xdut.sump hsump_a 1e9
lhsump   hsump_a   hsump_b 1e12
vhsump   hsump_b   0 0.5
rhsumn   xdut.sumn hsumn_a 1e9
lhsumn   hsumn_a   hsumn_b 1e12
vhsumn   hsumn_b   0 0.5
rhctrl   xdut.ctrl hctrl_a 1e9
lhctrl   hctrl_a   hctrl_b 1e12
vhctrl   hctrl_b   0 0.5

.ic v(outp)=0.55 v(outn)=0.55 v(xdut.ctrl)=0.36

.control
set num_threads=1
set norefvalue
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.ctrl)
let swing = 0
while swing < 2
  if swing = 1
    alterparam input = 0
    reset
  end

  * settle, then hold
  tran 50p 150n 0 100p
  let last = length(time) - 1
  let end_outp = v(outp)[last]
  let end_outn = v(outn)[last]
  let end_sump = v(xdut.sump)[last]
  let end_sumn = v(xdut.sumn)[last]
  let end_ctrl = v(xdut.ctrl)[last]
  alter vhoutp dc = end_outp
  alter vhoutn dc = end_outn
  alter vhsump dc = end_sump
  alter vhsumn dc = end_sumn
  alter vhctrl dc = end_ctrl
  alter rhoutp = 1
  alter rhoutn = 1
  alter rhsump = 1
  alter rhsumn = 1
  alter rhctrl = 1
  let residue_mv = 1000 * (end_outp - end_outn)
  if swing = 0
    echo "residue_zero_mv = $&residue_mv"
  else
    echo "residue_full_mv = $&residue_mv"
  end

  * gain at 1 kHz
  ac lin 1 1k 1k
  let gain = (v(outp) - v(outn)) / (v(xdut.sumn) - v(xdut.sump))
  let gain_db = db(gain)
  let sign = real(gain)
  if swing = 0
    echo "gain_zero_swing_db = $&gain_db"
  else
    echo "gain_full_swing_db = $&gain_db"
  end
  if sign < 0
    echo "ota1_gain: the gain came out inverted"
  end

  alter rhoutp = 1e9
  alter rhoutn = 1e9
  alter rhsump = 1e9
  alter rhsumn = 1e9
  alter rhctrl = 1e9
  let swing = swing + 1
end
.endc
.end
