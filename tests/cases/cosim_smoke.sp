* cosim_smoke: bripipe_logic in ngspice through d_cosim and Icarus
* ------------------------------------------------------------------------------
* cosim_smoke.sp  bripipe_logic co-simulated through d_cosim
* ------------------------------------------------------------------------------
* Run from the project root after make rtl, since sim_args is relative to it.

.param vddc=1.2

* ------------------------------------------------------------------------------
* sources
* ------------------------------------------------------------------------------
* Decisions held at stage 1 +1, stage 2 0, stage 3 -1, stage 4 +1, stage 5 0,
* stage 6 +1 and flash 1, which nominal coefficients turn into code 185.

vlclk  lclk      0 pulse(0 {vddc} 2n 0.5n 0.5n 24.5n 50n)
vrst   rst_n     0 pwl(0 0 120n 0 120.5n {vddc})
vcal   cal_start 0 pwl(0 0 610n 0 610.5n {vddc} 660n {vddc} 660.5n 0)
vforce force1    0 0
vsclk  scan_clk  0 0
vsen   scan_en   0 0
vsin   scan_in   0 0
vsupd  scan_update 0 0

vdec14 dec14 0 0
vdec13 dec13 0 0
vdec12 dec12 0 {vddc}
vdec11 dec11 0 {vddc}
vdec10 dec10 0 {vddc}
vdec9  dec9  0 0
vdec8  dec8  0 {vddc}
vdec7  dec7  0 {vddc}
vdec6  dec6  0 {vddc}
vdec5  dec5  0 0
vdec4  dec4  0 0
vdec3  dec3  0 0
vdec2  dec2  0 {vddc}
vdec1  dec1  0 {vddc}
vdec0  dec0  0 {vddc}

* ------------------------------------------------------------------------------
* logic
* ------------------------------------------------------------------------------
* One threshold at vddc/2 on every input, because a band between in_low and
* in_high gives the clock an unknown state that Icarus takes as a second edge.

.model logic_in  adc_bridge(in_low={vddc/2} in_high={vddc/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vddc} out_undef={vddc/2} t_rise=100p t_fall=100p)
.model logic_sim d_cosim(simulation="ivlng" sim_args=["build/logic/bripipe_logic.vvp"] delay=100p)

alogic_in  [lclk rst_n cal_start force1 scan_clk scan_en scan_in scan_update dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0]
+          [lclk_d rst_n_d cal_start_d force1_d scan_clk_d scan_en_d scan_in_d scan_update_d dec14_d dec13_d dec12_d dec11_d dec10_d dec9_d dec8_d dec7_d dec6_d dec5_d dec4_d dec3_d dec2_d dec1_d dec0_d] logic_in

alogic     [lclk_d rst_n_d cal_start_d force1_d scan_clk_d scan_en_d scan_in_d scan_update_d dec14_d dec13_d dec12_d dec11_d dec10_d dec9_d dec8_d dec7_d dec6_d dec5_d dec4_d dec3_d dec2_d dec1_d dec0_d]
+          [ctl20_d ctl19_d ctl18_d ctl17_d ctl16_d ctl15_d ctl14_d ctl13_d ctl12_d ctl11_d ctl10_d ctl9_d ctl8_d ctl7_d ctl6_d ctl5_d ctl4_d ctl3_d ctl2_d ctl1_d ctl0_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cal_busy_d scan_out_d] logic_sim

alogic_out [ctl20_d ctl19_d ctl18_d ctl17_d ctl16_d ctl15_d ctl14_d ctl13_d ctl12_d ctl11_d ctl10_d ctl9_d ctl8_d ctl7_d ctl6_d ctl5_d ctl4_d ctl3_d ctl2_d ctl1_d ctl0_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cal_busy_d]
+          [ctl20 ctl19 ctl18 ctl17 ctl16 ctl15 ctl14 ctl13 ctl12 ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0 code7 code6 code5 code4 code3 code2 code1 code0 cal_busy] logic_out

* ------------------------------------------------------------------------------
* run and check
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(lclk) v(cal_busy) v(ctl0) v(ctl6) v(ctl12) v(ctl20) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 0.1n 3.6u

meas tran code_bit0 find v(code0) at=600n
meas tran code_bit1 find v(code1) at=600n
meas tran code_bit2 find v(code2) at=600n
meas tran code_bit3 find v(code3) at=600n
meas tran code_bit4 find v(code4) at=600n
meas tran code_bit5 find v(code5) at=600n
meas tran code_bit6 find v(code6) at=600n
meas tran code_bit7 find v(code7) at=600n
let code_value = 1 * (code_bit0 gt 0.6) + 2 * (code_bit1 gt 0.6) + 4 * (code_bit2 gt 0.6) + 8 * (code_bit3 gt 0.6) + 16 * (code_bit4 gt 0.6) + 32 * (code_bit5 gt 0.6) + 64 * (code_bit6 gt 0.6) + 128 * (code_bit7 gt 0.6)

meas tran t_busy_rise  when v(cal_busy)=0.6 rise=1
meas tran t_busy_fall  when v(cal_busy)=0.6 fall=1
meas tran t_stage3_cal when v(ctl12)=0.6 rise=1
meas tran t_stage2_cal when v(ctl6)=0.6 rise=1
meas tran t_stage1_cal when v(ctl0)=0.6 rise=1
meas tran t_dither_on  when v(ctl20)=0.6 rise=1
let busy_periods   = (t_busy_fall - t_busy_rise) / 50n
let stage3_periods = (t_stage3_cal - t_busy_rise) / 50n
let stage2_periods = (t_stage2_cal - t_busy_rise) / 50n
let stage1_periods = (t_stage1_cal - t_busy_rise) / 50n
let dither_lag_ns  = (t_dither_on - t_busy_rise) * 1e9

echo "code_before_calibration = $&code_value"
echo "cal_busy_periods = $&busy_periods"
echo "stage3_start_periods = $&stage3_periods"
echo "stage2_start_periods = $&stage2_periods"
echo "stage1_start_periods = $&stage1_periods"
echo "dither_lag_ns = $&dither_lag_ns"

* A line that fails to evaluate leaves the flag set.
let failed = 1
* 36 calibration samples, 12 a stage; the dither starts three periods in,
* when the flash takes the first of them.
let failed = (code_value ne 185) + (abs(busy_periods - 36) gt 0.01) + (abs(dither_lag_ns - 150) gt 0.05)
let failed = failed + (abs(stage3_periods - 1) gt 0.01) + (abs(stage2_periods - 12.5) gt 0.01)
let failed = failed + (abs(stage1_periods - 24) gt 0.01)
if failed ne 0
  echo "cosim_smoke: FAIL"
  quit 1
end
echo "cosim_smoke: PASS"
.endc

.end
