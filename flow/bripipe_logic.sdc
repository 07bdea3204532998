# ------------------------------------------------------------------------------
# bripipe_logic.sdc  timing constraints of the converter logic
# ------------------------------------------------------------------------------

current_design bripipe_logic

# ------------------------------------------------------------------------------
# clocks
# ------------------------------------------------------------------------------

set lclk_period 50.0
set scan_period 5.0

create_clock -name lclk     -period $lclk_period [get_ports lclk]
create_clock -name scan_clk -period $scan_period [get_ports scan_clk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The chain's update enters the lclk domain through two flip-flops, and capture
# reads registers that stand still while the converter is idle, so no path
# between the two clocks is timed.
set_clock_groups -asynchronous -group lclk -group scan_clk

# ------------------------------------------------------------------------------
# derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Every port is given 30 % of its clock's period outside the chip, for the
# comparators' SR latches and the switch drivers on the analog side, and for
# the tester on the scan side.
set io_fraction 0.3
set lclk_io [expr {$io_fraction * $lclk_period}]
set scan_io [expr {$io_fraction * $scan_period}]

# Odd stages and the flash latch in the second half of the period and are taken
# at the rising edge, so their decisions count from the falling edge. Even
# stages latch in the first half and are taken at the falling edge.
set dec_odd  [get_ports {dec[0] dec[1] dec[4] dec[5] dec[8] dec[9] dec[12] dec[13] dec[14]}]
set dec_even [get_ports {dec[2] dec[3] dec[6] dec[7] dec[10] dec[11]}]

set_input_delay $lclk_io -clock lclk -clock_fall $dec_odd
set_input_delay $lclk_io -clock lclk $dec_even

# rst_n is asserted asynchronously, but its release is timed against lclk
set_input_delay $lclk_io -clock lclk [get_ports {rst_n cal_start force1}]
set_input_delay $scan_io -clock scan_clk [get_ports {scan_en scan_in scan_update}]

set_output_delay $lclk_io -clock lclk [get_ports {ctl[*] code[*] cal_busy}]
set_output_delay $scan_io -clock scan_clk [get_ports scan_out]
