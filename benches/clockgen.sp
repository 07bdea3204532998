* clockgen bench
* ------------------------------------------------------------------------------
* clockgen.sp  phase timing and supply current of the clock generator
* ------------------------------------------------------------------------------

.include ../spice/clockgen.spice

* ------------------------------------------------------------------------------
* supply and clock source
* ------------------------------------------------------------------------------

vddc_src vddc 0 {vddc}
vclk     clk_src 0 pulse(0 {vddc} 2n 0.5n 0.5n 24.5n 50n)
rclk     clk_src clk 50
xwclk    clk 0 cparasitic c=20f

xdut vddc 0 clk p1 p1e p2 p2e lat1 lat2 lclk clockgen

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* Phases: six MDAC drivers and fifteen comparator switch drivers, about 250 fF.
* Latch clocks: about 150 fF. lclk: one bridge input and 20 fF.

xcp1   p1   0 cap_cmim w=11.4u l=11.4u
xcp1e  p1e  0 cap_cmim w=11.4u l=11.4u
xcp2   p2   0 cap_cmim w=11.4u l=11.4u
xcp2e  p2e  0 cap_cmim w=11.4u l=11.4u
xwp1   p1   0 cparasitic c=50f
xwp1e  p1e  0 cparasitic c=50f
xwp2   p2   0 cparasitic c=50f
xwp2e  p2e  0 cparasitic c=50f

xclat1 lat1 0 cap_cmim w=8.8u l=8.8u
xclat2 lat2 0 cap_cmim w=8.8u l=8.8u
xwlat1 lat1 0 cparasitic c=30f
xwlat2 lat2 0 cparasitic c=30f

xwlclk lclk 0 cparasitic c=20f
alclk  [lclk] [lclk_d] clk_bridge
.model clk_bridge adc_bridge(in_low={vddc/2} in_high={vddc/2} rise_delay=10p fall_delay=10p)

* ------------------------------------------------------------------------------
* run and measure
* ------------------------------------------------------------------------------
* The third and fourth periods are measured, after the start-up of the loop.

.control
set num_threads=1
set norefvalue
save v(vddc) v(p1) v(p1e) v(p2) v(p2e) v(lat1) v(lat2) v(lclk) i(vddc_src)
tran 20p 210n

meas tran vsupply find v(vddc) at=100n
let vhalf = vsupply / 2

meas tran t_p1_rise   when v(p1)=$&vhalf   rise=1 td=100n
meas tran t_p1_fall   when v(p1)=$&vhalf   fall=1 td=100n
meas tran t_p2_rise   when v(p2)=$&vhalf   rise=1 td=100n
meas tran t_p2_fall   when v(p2)=$&vhalf   fall=1 td=100n
meas tran t_p1e_rise  when v(p1e)=$&vhalf  rise=1 td=100n
meas tran t_p1e_fall  when v(p1e)=$&vhalf  fall=1 td=100n
meas tran t_p2e_rise  when v(p2e)=$&vhalf  rise=1 td=100n
meas tran t_p2e_fall  when v(p2e)=$&vhalf  fall=1 td=100n
meas tran t_lat1_rise when v(lat1)=$&vhalf rise=1 td=100n
meas tran t_lat1_fall when v(lat1)=$&vhalf fall=1 td=100n
meas tran t_lat2_rise when v(lat2)=$&vhalf rise=1 td=100n
meas tran t_lat2_fall when v(lat2)=$&vhalf fall=1 td=100n
meas tran t_lclk_rise when v(lclk)=$&vhalf rise=1 td=100n
meas tran i_supply    avg i(vddc_src) from=100n to=200n

let v10 = 0.1 * vsupply
let v90 = 0.9 * vsupply
meas tran t_p1_r10   when v(p1)=$&v10   rise=1 td=100n
meas tran t_p1_r90   when v(p1)=$&v90   rise=1 td=100n
meas tran t_p1_f90   when v(p1)=$&v90   fall=1 td=100n
meas tran t_p1_f10   when v(p1)=$&v10   fall=1 td=100n
meas tran t_lat1_r10 when v(lat1)=$&v10 rise=1 td=100n
meas tran t_lat1_r90 when v(lat1)=$&v90 rise=1 td=100n

* p2 falls in period 3 before p1 rises, p1 falls before p2 rises
let nonoverlap_12 = (t_p2_rise - t_p1_fall) * 1e9
let nonoverlap_21 = (t_p1_rise - t_p2_fall) * 1e9
let lead_p1e      = (t_p1_fall - t_p1e_fall) * 1e9
let lead_p2e      = (t_p2_fall - t_p2e_fall) * 1e9
let skew_p1e      = (t_p1e_rise - t_p1_rise) * 1e9
let skew_p2e      = (t_p2e_rise - t_p2_rise) * 1e9
let delay_lat1    = (t_lat1_rise - t_p2_rise) * 1e9
let delay_lat2    = (t_lat2_rise - t_p1_rise) * 1e9
let reset_lat1    = (t_p1_rise - t_lat1_fall) * 1e9
let reset_lat2    = (t_p2_rise - t_lat2_fall) * 1e9
let skew_lclk     = (t_lclk_rise - t_p1_rise) * 1e9
let supply_ua     = -i_supply * 1e6
let rise_p1       = (t_p1_r90 - t_p1_r10) * 1e9
let fall_p1       = (t_p1_f10 - t_p1_f90) * 1e9
let rise_lat1     = (t_lat1_r90 - t_lat1_r10) * 1e9

echo "nonoverlap_12_ns = $&nonoverlap_12"
echo "nonoverlap_21_ns = $&nonoverlap_21"
echo "lead_p1e_ns = $&lead_p1e"
echo "lead_p2e_ns = $&lead_p2e"
echo "skew_p1e_ns = $&skew_p1e"
echo "skew_p2e_ns = $&skew_p2e"
echo "delay_lat1_ns = $&delay_lat1"
echo "delay_lat2_ns = $&delay_lat2"
echo "reset_lat1_ns = $&reset_lat1"
echo "reset_lat2_ns = $&reset_lat2"
echo "skew_lclk_ns = $&skew_lclk"
echo "rise_p1_ns = $&rise_p1"
echo "fall_p1_ns = $&fall_p1"
echo "rise_lat1_ns = $&rise_lat1"
echo "supply_current_ua = $&supply_ua"
.endc

.end
