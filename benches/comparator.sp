* ------------------------------------------------------------------------------
* comparator.sp  threshold, decision delay and kickback of both comparators
* ------------------------------------------------------------------------------

.include ../spice/comparator.spice
.include ../spice/clockgen.spice
.include ../spice/bias.spice

.param vcm_level = 0.55
.csparam vcm_level = {vcm_level}
.csparam vref      = {vref}
.csparam vdd       = {vdd}

* ------------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddc vddc 0 {vddc}
vss  vss  0 0

vrefp refp_src 0 {vcm_level + vref/2}
vrefn refn_src 0 {vcm_level - vref/2}
rrefp refp_src refp_l 10
rrefn refn_src refn_l 10
lrefp refp_l refp 1n
lrefn refn_l refn 1n
xcref refp refn cap_cmim w=81.6u l=81.6u   $ 10 pF on-chip decoupling

vvcm vcm_src 0 {vcm_level}
rvcm vcm_src vcm 50
xcvcm vcm vss cap_cmim w=36.5u l=36.5u     $ 2 pF on-chip decoupling

* bias cell from the chip's 10 uA reference, as in the converter
ibias vdda ibias dc 10u
xbias vdda vss ibias vbp vbpc vbnc vbn vcmi vrst bias
xwvb  vbp  vss cparasitic c=30f
xwvc  vbpc vss cparasitic c=30f
xwnc  vbnc vss cparasitic c=30f
xwvn  vbn  vss cparasitic c=30f
xwcm  vcmi vss cparasitic c=30f
xwrst vrst vss cparasitic c=30f

* The converter's other 13 comparators hang on vrst through their reset
* switches, each onto a latch-side node of 30 fF (24 fF of input capacitor,
* wire and latch gate).
xorp  orstp pseb_o vrst vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=13
xorn  orstn pseb_o vrst vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=13
xcorp orstp vss cap_cmim w=12.3u l=12.3u   $ 13 x 30 fF
xcorn orstn vss cap_cmim w=12.3u l=12.3u
xipo  p1e pseb_o vdda vss cmp_inv wn=3.9u wp=7.8u   $ their reset-gate inverters, 13 x 0.3u/0.6u

* ------------------------------------------------------------------------------
* clock generator, odd-stage phases
* ------------------------------------------------------------------------------
* The operating point is the sampling state with clk high. clk falls 3 ns into
* each run, so a run needs a single decision and no settled sampling phase.

vclk  clk_src 0 pulse({vddc} 0 3n 0.5n 0.5n 20n 50n)
rclk  clk_src clk 50
xwclk clk vss cparasitic c=20f
xclock vddc vss clk p1 p1e p2 p2e lat1 lat2 lclk clockgen

* The operating point of the clock generator, whose phases hold each other
* off, failed at ss_cold in 3 of 30 mismatch samples once the latch delay line
* was added. The nodesets give it the state that it holds with clk high: p1,
* p1e and lat2 high (doc/failures/comparator_clockgen_operating_point.md).
.nodeset v(xclock.clk_b)=0 v(xclock.ck)={vddc} v(xclock.ck_b)=0
.nodeset v(xclock.xph1.fb_b)={vddc} v(xclock.xph1.fb)=0 v(xclock.xph1.start)={vddc}
.nodeset v(xclock.xph1.phase_b)=0 v(xclock.xph1.dl_b)={vddc} v(xclock.xph1.late_b)=0
.nodeset v(xclock.xph1.ll_b)={vddc} v(xclock.xph1.latch_b)=0 v(xclock.xph1.ph_n)={vddc}
.nodeset v(xclock.xph1.ph_x)=0 v(xclock.xph1.phe_n)={vddc} v(xclock.xph1.lat_n)={vddc}
.nodeset v(xclock.xph1.lat_x)=0
.nodeset v(xclock.xph2.fb_b)=0 v(xclock.xph2.fb)={vddc} v(xclock.xph2.start)=0
.nodeset v(xclock.xph2.phase_b)={vddc} v(xclock.xph2.dl_b)=0 v(xclock.xph2.late_b)={vddc}
.nodeset v(xclock.xph2.ll_b)=0 v(xclock.xph2.latch_b)={vddc} v(xclock.xph2.ph_n)=0
.nodeset v(xclock.xph2.ph_x)={vddc} v(xclock.xph2.phe_n)=0 v(xclock.xph2.lat_n)=0
.nodeset v(xclock.xph2.lat_x)={vddc}
.nodeset v(p1)={vddc} v(p1e)={vddc} v(lat2)={vddc} v(xclock.p1e_x)=0
.nodeset v(p2)=0 v(p2e)=0 v(lat1)=0 v(xclock.p2e_x)={vddc}

* the phase lines carry the converter's other stages, as in mdac1_settle
xcp1  p1  vss cap_cmim w=10u l=10u
xcp1e p1e vss cap_cmim w=10u l=10u
xcp2  p2  vss cap_cmim w=10u l=10u
xcp2e p2e vss cap_cmim w=10u l=10u
xcl1  lat1 vss cap_cmim w=6u l=6u
xcl2  lat2 vss cap_cmim w=6u l=6u
xwp1   p1   vss cparasitic c=40f
xwp1e  p1e  vss cparasitic c=40f
xwp2   p2   vss cparasitic c=40f
xwp2e  p2e  vss cparasitic c=40f
xwlat1 lat1 vss cparasitic c=25f
xwlat2 lat2 vss cparasitic c=25f
xwlclk lclk vss cparasitic c=20f

* ------------------------------------------------------------------------------
* inputs, 50 ohm per side
* ------------------------------------------------------------------------------

vhp hinp_src 0 {vcm_level}
vhn hinn_src 0 {vcm_level}
vlp linp_src 0 {vcm_level}
vln linn_src 0 {vcm_level}
rhp hinp_src hinp 50
rhn hinn_src hinn 50
rlp linp_src linp 50
rln linn_src linn 50
xwhp hinp vss cparasitic c=5f
xwhn hinn vss cparasitic c=5f
xwlp linp vss cparasitic c=5f
xwln linn vss cparasitic c=5f

* ------------------------------------------------------------------------------
* comparators under test
* ------------------------------------------------------------------------------
* The low comparator is the same cell with refp and refn swapped.

xhigh vdda vss hinp hinn refp refn vcm vrst p1 p1e p2 lat1 dph dnh qh qbh comparator
xlow  vdda vss linp linn refn refp vcm vrst p1 p1e p2 lat1 dpl dnl ql qbl comparator

* ------------------------------------------------------------------------------
* stage loads
* ------------------------------------------------------------------------------
* Each decision line drives two DAC-switch driver gates, each held output one
* logic input.

xldph1 dph ldph1 vddc vss cmp_inv wn=0.5u wp=1u
xldph2 dph ldph2 vddc vss cmp_inv wn=0.5u wp=1u
xldnh1 dnh ldnh1 vddc vss cmp_inv wn=0.5u wp=1u
xldnh2 dnh ldnh2 vddc vss cmp_inv wn=0.5u wp=1u
xldpl1 dpl ldpl1 vddc vss cmp_inv wn=0.5u wp=1u
xldpl2 dpl ldpl2 vddc vss cmp_inv wn=0.5u wp=1u
xldnl1 dnl ldnl1 vddc vss cmp_inv wn=0.5u wp=1u
xldnl2 dnl ldnl2 vddc vss cmp_inv wn=0.5u wp=1u
xlqh   qh  lqh   vddc vss cmp_inv wn=0.3u wp=0.6u
xlqbh  qbh lqbh  vddc vss cmp_inv wn=0.3u wp=0.6u
xlql   ql  lql   vddc vss cmp_inv wn=0.3u wp=0.6u
xlqbl  qbl lqbl  vddc vss cmp_inv wn=0.3u wp=0.6u
xwdph dph vss cparasitic c=5f
xwdnh dnh vss cparasitic c=5f
xwdpl dpl vss cparasitic c=5f
xwdnl dnl vss cparasitic c=5f
xwqh  qh  vss cparasitic c=3f
xwqbh qbh vss cparasitic c=3f
xwql  ql  vss cparasitic c=3f
xwqbl qbl vss cparasitic c=3f

* The hold latches come out of the operating point half way between the rails
* and then resolve during the sampling phase, which stopped a mismatch sample
* with a time step too small. They start from a decision instead.
.nodeset v(qh)=0 v(qbh)={vdd} v(ql)=0 v(qbl)={vdd}

* ------------------------------------------------------------------------------
* threshold search, then delay and kickback
* ------------------------------------------------------------------------------
* Each comparator has its own input, so both are bisected in the same runs,
* one decision per run. Eight halvings of a 256 mV bracket leave 1 mV. The
* delay runs then sit 5 mV either side of each threshold. A threshold outside
* the bracket leaves one of them without a decision. Every measure starts
* from a sentinel of -100, so one that fails stops the figures.

.control
set num_threads=1
set norefvalue
save v(dph) v(dnh) v(qh) v(qbh) v(dpl) v(dnl) v(ql) v(qbl) v(lat1) v(p2) v(hinp) v(hinn) v(linp) v(linn) v(refp) v(refn)

let half = vdd/2
let hlo = vref/4 - 0.128
let hhi = vref/4 + 0.128
let llo = -vref/4 - 0.128
let lhi = -vref/4 + 0.128
let failed = 0
let latch_errors = 0
let step = 0

* search
while step lt 8
  let hmid = (hlo + hhi)/2
  let lmid = (llo + lhi)/2
  let hp = vcm_level + hmid/2
  let hn = vcm_level - hmid/2
  let lp = vcm_level + lmid/2
  let ln = vcm_level - lmid/2
  alter vhp dc = $&hp
  alter vhn dc = $&hn
  alter vlp dc = $&lp
  alter vln dc = $&ln
  tran 20p 9.5n 0 0.5n
  let dp_h = -100
  let dn_h = -100
  let q_h  = -100
  let dp_l = -100
  let dn_l = -100
  let q_l  = -100
  meas tran dp_h find v(dph) at=9n
  meas tran dn_h find v(dnh) at=9n
  meas tran q_h  find v(qh)  at=9.5n
  meas tran dp_l find v(dpl) at=9n
  meas tran dn_l find v(dnl) at=9n
  meas tran q_l  find v(ql)  at=9.5n
  let step_failed = (dp_h lt -50) + (dn_h lt -50) + (q_h lt -50) + (dp_l lt -50) + (dn_l lt -50) + (q_l lt -50)
  let above_h = dp_h gt half
  let above_l = dp_l gt half
  let wrong = ((dp_h gt half) eq (dn_h gt half)) + ((q_h gt half) ne above_h)
  let wrong = wrong + ((dp_l gt half) eq (dn_l gt half)) + ((q_l gt half) ne above_l)
  set step_failed = "$&step_failed"
  set wrong = "$&wrong"
  set above_h = "$&above_h"
  set above_l = "$&above_l"
  setplot const
  let failed = failed + $step_failed
  let latch_errors = latch_errors + $wrong
  if $above_h gt 0
    let hhi = hmid
  else
    let hlo = hmid
  end
  if $above_l gt 0
    let lhi = lmid
  else
    let llo = lmid
  end
  let step = step + 1
  destroy all
end

let threshold_h = (hlo + hhi)/2
let threshold_l = (llo + lhi)/2

* delay 5 mV past each threshold, dp side then dn side
let delay_max = 0
let kick_in = 0
let kick_ref = 0
let sense = 1
while sense gt -2
  let hp = vcm_level + (threshold_h + sense*0.005)/2
  let hn = vcm_level - (threshold_h + sense*0.005)/2
  let lp = vcm_level + (threshold_l + sense*0.005)/2
  let ln = vcm_level - (threshold_l + sense*0.005)/2
  alter vhp dc = $&hp
  alter vhn dc = $&hn
  alter vlp dc = $&lp
  alter vln dc = $&ln
  tran 20p 9.5n 0 0.5n
  let t_lat = -100
  let t_pa = -100
  let t_h = -100
  let t_l = -100
  let in_h_hi = -100
  let in_h_lo = -100
  let ref_hi = -100
  let ref_lo = -100
  let ref_0 = -100
  meas tran t_lat when v(lat1)=half rise=1
  meas tran t_pa  when v(p2)=half rise=1
  if sense gt 0
    meas tran t_h when v(dph)=half rise=1
    meas tran t_l when v(dpl)=half rise=1
  else
    meas tran t_h when v(dnh)=half rise=1
    meas tran t_l when v(dnl)=half rise=1
  end
  let vin_h = v(hinp) - v(hinn) + 1
  let vref_d = v(refp) - v(refn)
  meas tran in_h_hi max vin_h from=1n to=9.5n
  meas tran in_h_lo min vin_h from=1n to=9.5n
  meas tran ref_hi  max vref_d from=1n to=9.5n
  meas tran ref_lo  min vref_d from=1n to=9.5n
  meas tran ref_0   find vref_d at=1n
  let step_failed = (t_lat lt -50) + (t_pa lt -50) + (t_h lt -50) + (t_l lt -50)
  let step_failed = step_failed + (in_h_hi lt -50) + (in_h_lo lt -50) + (ref_hi lt -50) + (ref_lo lt -50) + (ref_0 lt -50)
  let d_h = t_h - t_lat
  let d_l = t_l - t_lat
  let d_pa = t_lat - t_pa
  let k_in = in_h_hi - in_h_lo
  let k_ref = (ref_hi - ref_lo + abs(ref_hi + ref_lo - 2*ref_0))/2
  set step_failed = "$&step_failed"
  set d_h = "$&d_h"
  set d_l = "$&d_l"
  set d_pa = "$&d_pa"
  set k_in = "$&k_in"
  set k_ref = "$&k_ref"
  setplot const
  let failed = failed + $step_failed
  let d_pair = ($d_h + $d_l + abs($d_h - $d_l))/2
  let delay_max = (delay_max + d_pair + abs(delay_max - d_pair))/2
  let pa_to_lat = $d_pa
  let kick_in = (kick_in + $k_in + abs(kick_in - $k_in))/2
  let kick_ref = (kick_ref + $k_ref + abs(kick_ref - $k_ref))/2
  let sense = sense - 2
  destroy all
end

let threshold_error_high_mv = (threshold_h - vref/4)*1000
let threshold_error_low_mv  = (threshold_l + vref/4)*1000
let decision_delay_ns = delay_max*1e9
let pa_to_decision_ns = (delay_max + pa_to_lat)*1e9
let kickback_input_mv = kick_in*1000
let kickback_ref_mv = kick_ref*1000

if failed gt 0
  echo comparator bench: $&failed measures failed, no figures printed
else
  echo threshold_error_high_mv = $&threshold_error_high_mv
  echo threshold_error_low_mv = $&threshold_error_low_mv
  echo decision_delay_ns = $&decision_delay_ns
  echo pa_to_decision_ns = $&pa_to_decision_ns
  echo kickback_input_mv = $&kickback_input_mv
  echo kickback_ref_mv = $&kickback_ref_mv
  echo latch_errors = $&latch_errors
end
.endc

.end
