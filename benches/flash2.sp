* ------------------------------------------------------------------------------
* flash2.sp  flash thresholds without and with calibration dither
* ------------------------------------------------------------------------------

.include ../spice/flash2.spice

.param vcm_level = 0.55
.param rst_level = 0.75
.csparam vcm_level = {vcm_level}
.csparam vref      = {vref}
.csparam vdd       = {vdd}
.csparam vddc      = {vddc}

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

* stands in for the bias block
vvrst vrst_src 0 {rst_level}
rvrst vrst_src vrst 1k
xwrst vrst vss cparasitic c=5f

* ------------------------------------------------------------------------------
* phases, odd-stage timing
* ------------------------------------------------------------------------------
* lat1 rises 0.6 ns after p2, as the clock generator gives it at tt. These
* edges are ideal and fast, so this bench does not show how late the refn
* plates settle behind a loaded phase at ss_cold.

vp1   p1_src   0 pulse({vddc} 0 24.4n  0.15n 0.15n 25.35n 50n)
vp1e  p1e_src  0 pulse({vddc} 0 24.1n  0.15n 0.15n 25.65n 50n)
vp2   p2_src   0 pulse(0 {vddc} 24.95n 0.15n 0.15n 24.35n 50n)
vlat1 lat1_src 0 pulse(0 {vddc} 25.55n 0.15n 0.15n 23.75n 50n)
rp1   p1_src   p1   50
rp1e  p1e_src  p1e  50
rp2   p2_src   p2   50
rlat1 lat1_src lat1 50
xwp1   p1   vss cparasitic c=5f
xwp1e  p1e  vss cparasitic c=5f
xwp2   p2   vss cparasitic c=5f
xwlat1 lat1 vss cparasitic c=5f

* ------------------------------------------------------------------------------
* dither controls
* ------------------------------------------------------------------------------
* Each control comes from the logic through an inverter. The sources step
* 0.1 ns into the sampling phase, as the logic does on lclk, and each run
* starts from the opposite code so that the dither lines must settle.

vden den_src 0 pulse({vddc} {vddc} 0.1n 0.1n 0.1n 1u 2u)
vd0  d0_src  0 pulse({vddc} {vddc} 0.1n 0.1n 0.1n 1u 2u)
vd1  d1_src  0 pulse({vddc} {vddc} 0.1n 0.1n 0.1n 1u 2u)
rden den_src den_b 50
rd0  d0_src  d0_b  50
rd1  d1_src  d1_b  50
xiden den_b den vddc vss cmp_inv wn=0.5u wp=1u
xid0  d0_b  d0  vddc vss cmp_inv wn=0.5u wp=1u
xid1  d1_b  d1  vddc vss cmp_inv wn=0.5u wp=1u
xwden den vss cparasitic c=5f
xwd0  d0  vss cparasitic c=5f
xwd1  d1  vss cparasitic c=5f

* ------------------------------------------------------------------------------
* input, 50 ohm per side
* ------------------------------------------------------------------------------

vfp inp_src 0 {vcm_level}
vfn inn_src 0 {vcm_level}
rfp inp_src inp 50
rfn inn_src inn 50
xwfp inp vss cparasitic c=5f
xwfn inn vss cparasitic c=5f

* ------------------------------------------------------------------------------
* flash under test, logic loads
* ------------------------------------------------------------------------------

xflash vdda vss inp inn refp refn vcm vrst p1 p1e p2 lat1 den d0 d1 q0 q1 q2 flash2

xlq0 q0 lq0 vddc vss cmp_inv wn=0.3u wp=0.6u
xlq1 q1 lq1 vddc vss cmp_inv wn=0.3u wp=0.6u
xlq2 q2 lq2 vddc vss cmp_inv wn=0.3u wp=0.6u
xwq0 q0 vss cparasitic c=3f
xwq1 q1 vss cparasitic c=3f
xwq2 q2 vss cparasitic c=3f

* hold latches start from a decision, not from the metastable point
.nodeset v(q0)=0 v(xflash.xq0.qb)={vdd} v(q1)=0 v(xflash.xq1.qb)={vdd} v(q2)=0 v(xflash.xq2.qb)={vdd}

* ------------------------------------------------------------------------------
* threshold searches
* ------------------------------------------------------------------------------
* Five dither settings (den clear, then den set with d1 d0 = 00, 01, 10, 11),
* three comparators each, one decision per run. With den clear each search
* halves a 64 mV bracket around the intended threshold six times. With den
* set it halves a 32 mV bracket five times, centred on the den-clear
* threshold plus the intended shift, since only the shift matters to the
* calibration. Both leave 1 mV. A threshold outside its bracket ends on the
* edge and is counted in edge_hits. Measures start from a sentinel of -100.

.control
set num_threads=1
set norefvalue
save v(q0) v(q1) v(q2) v(xflash.xq0.lp) v(xflash.xq0.ln) v(xflash.xq1.lp) v(xflash.xq1.ln) v(xflash.xq2.lp) v(xflash.xq2.ln)

let half = vdd/2
let found = vector(15)*0
let failed = 0
let edge_hits = 0
let latch_errors = 0
let setting = 0
while setting lt 5
  if setting eq 0
    let den_v = 0
    let d1_v = 0
    let d0_v = 0
  else
    let den_v = 1
    let d1_v = floor((setting - 1)/2)
    let d0_v = setting - 1 - 2*d1_v
  end
  let shift = den_v*(2*d1_v + d0_v - 1.5)*vref/8

  * sources drive the inverters, so they carry the complement
  let den_new = vddc*(1 - den_v)
  let d0_old = vddc*d0_v
  let d0_new = vddc*(1 - d0_v)
  let d1_old = vddc*d1_v
  let d1_new = vddc*(1 - d1_v)
  alter @vden[pulse] = [ $&den_new $&den_new 0.1n 0.1n 0.1n 1u 2u ]
  alter @vd0[pulse]  = [ $&d0_old $&d0_new 0.1n 0.1n 0.1n 1u 2u ]
  alter @vd1[pulse]  = [ $&d1_old $&d1_new 0.1n 0.1n 0.1n 1u 2u ]

  let k = 0
  while k lt 3
    if k eq 0
      set qnode = q0
      set lpnode = xflash.xq0.lp
      set lnnode = xflash.xq0.ln
    end
    if k eq 1
      set qnode = q1
      set lpnode = xflash.xq1.lp
      set lnnode = xflash.xq1.ln
    end
    if k eq 2
      set qnode = q2
      set lpnode = xflash.xq2.lp
      set lnnode = xflash.xq2.ln
    end
    let span = 0.032 - den_v*0.016
    if den_v gt 0
      let centre = found[k] + shift
    else
      let centre = (k - 1)*vref/2
    end
    let lo = centre - span
    let hi = centre + span
    let steps = 6 - den_v
    let step = 0
    while step lt steps
      let mid = (lo + hi)/2
      let vp = vcm_level + mid/2
      let vn = vcm_level - mid/2
      alter vfp dc = $&vp
      alter vfn dc = $&vn
      tran 20p 29n 0 0.5n
      let qv = -100
      let lpv = -100
      let lnv = -100
      meas tran qv  find v($qnode) at=29n
      meas tran lpv find v($lpnode) at=28.5n
      meas tran lnv find v($lnnode) at=28.5n
      let step_failed = (qv lt -50) + (lpv lt -50) + (lnv lt -50)
      let above = lnv lt half
      let wrong = ((lpv gt half) eq (lnv gt half)) + ((qv gt half) ne above)
      set step_failed = "$&step_failed"
      set wrong = "$&wrong"
      set above = "$&above"
      setplot const
      let failed = failed + $step_failed
      let latch_errors = latch_errors + $wrong
      if $above gt 0
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
      destroy all
    end
    let edge = (abs((lo + hi)/2 - centre) gt (span - 0.001))
    let edge_hits = edge_hits + edge
    let found[setting*3 + k] = (lo + hi)/2
    let k = k + 1
  end
  let setting = setting + 1
end

* den clear: error against -Vref/2, 0, +Vref/2
let f0 = (found[0] + vref/2)*1000
let f1 = found[1]*1000
let f2 = (found[2] - vref/2)*1000

* den set: shift of each threshold from its den-clear value
let s00 = vector(3)
let s01 = vector(3)
let s10 = vector(3)
let s11 = vector(3)
let k = 0
while k lt 3
  let s00[k] = (found[3 + k] - found[k])*1000
  let s01[k] = (found[6 + k] - found[k])*1000
  let s10[k] = (found[9 + k] - found[k])*1000
  let s11[k] = (found[12 + k] - found[k])*1000
  let k = k + 1
end
let s00_mean = mean(s00)
let s01_mean = mean(s01)
let s10_mean = mean(s10)
let s11_mean = mean(s11)
let spreads = vector(4)
let spreads[0] = vecmax(s00) - vecmin(s00)
let spreads[1] = vecmax(s01) - vecmin(s01)
let spreads[2] = vecmax(s10) - vecmin(s10)
let spreads[3] = vecmax(s11) - vecmin(s11)
let spread = vecmax(spreads)
let errors = vector(4)
let errors[0] = abs(s00_mean + 93.75)
let errors[1] = abs(s01_mean + 31.25)
let errors[2] = abs(s10_mean - 31.25)
let errors[3] = abs(s11_mean - 93.75)
let step_error = vecmax(errors)

if failed gt 0
  echo flash2 bench: $&failed measures failed, no figures printed
else
  echo threshold_error_q0_mv = $&f0
  echo threshold_error_q1_mv = $&f1
  echo threshold_error_q2_mv = $&f2
  echo dither_shift_00_mv = $&s00_mean
  echo dither_shift_01_mv = $&s01_mean
  echo dither_shift_10_mv = $&s10_mean
  echo dither_shift_11_mv = $&s11_mean
  echo dither_step_error_mv = $&step_error
  echo dither_spread_mv = $&spread
  echo edge_hits = $&edge_hits
  echo latch_errors = $&latch_errors
end
.endc

.end
