# ------------------------------------------------------------------------------
# model.tcl  model SNDR after calibration, from this corner's block runs
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] blocks.tcl]

set options [converter::setup $argv]
set dir [dict get $options dir]

# ------------------------------------------------------------------------------
# record
# ------------------------------------------------------------------------------
# 2039 cycles in 4096 samples is a coherent tone at 9.956 MHz, near Nyquist at
# 20 MS/s. 0.98 of full scale leaves the calibrated gain room before the codes
# clip.
set points    4096
set bin       2039
set amplitude 0.98

# ------------------------------------------------------------------------------
# block runs, then the model with calibration
# ------------------------------------------------------------------------------

set parameters [blocks::run $options]
set path [blocks::write_parameters $parameters [file join $dir parameters.txt]]

set codes [converter::model_codes $options tone $path +calibrate \
    +tone=$points +bin=$bin +amplitude=$amplitude]
if {[llength $codes] != $points} {
    error "the model gave [llength $codes] codes, not $points"
}
set coefficients [converter::model_coefficients $options tone]

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

set channel [open $path r]
puts -nonewline [read $channel]
close $channel
foreach stage {1 2 3} {
    puts "stage $stage coefficients (quarter LSB): [dict get $coefficients $stage]"
}
set sndr [measure::sndr_db $codes $bin]
converter::report sndr_db $sndr %.2f
converter::report enob_bits [expr {($sndr - 1.76) / 6.02}] %.2f
