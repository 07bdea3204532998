# ------------------------------------------------------------------------------
# calibrate.tcl  on-chip calibration, then the 16 DC inputs
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] converter.tcl]

set options [converter::setup $argv]
set vref [dict get $options vref]

# ------------------------------------------------------------------------------
# schedule, in periods
# ------------------------------------------------------------------------------
# Start-up with the clock running, then cal_start. The transient starts from
# initial conditions, and the stage outputs' common mode is within 20 mV of
# vcm from the seventh period on at tt and ss_cold. The logic holds cal_busy
# for the 36 calibration samples from the first lclk edge after cal_start, so
# it falls just after the edge that starts period start + 36, and the last
# coefficients are written before the code of any later sample leaves. The 16
# centres start one period after cal_busy falls, and the run ends as the last
# code is read.
set start  8
set busy   36
set inputs [expr {$start + $busy + 1}]
set stop   [expr {$inputs + 16 + $converter::latency}]

set levels {}
foreach code $converter::ideal {
    lappend levels [converter::centre $code $vref]
}
set schedule [concat [lrepeat $inputs 0.0] $levels]


dict set options stop [converter::time_of $stop]
set body [dict create \
    name      calibrate \
    options   [converter::transient_options] \
    vinp      [converter::pwl_text [converter::input_pwl $schedule 0 1 0.55]] \
    vinn      [converter::pwl_text [converter::input_pwl $schedule 0 -1 0.55]] \
    ripple    "dc 0" \
    rst_n     "pwl(0 0 60n 0 60.5n {vddc})" \
    cal_start [format "pwl(0 0 %.6g 0 %.6g {vddc} %.6g {vddc} %.6g 0)" \
                  [expr {[converter::time_of $start] - 20e-9}] [expr {[converter::time_of $start] - 19.5e-9}] \
                  [expr {[converter::time_of [expr {$start + 1}]] - 20e-9}] [expr {[converter::time_of [expr {$start + 1}]] - 19.5e-9}]] \
    stop      [converter::time_of $stop] \
    save      "v(xadc.r1p) v(xadc.r1n)" \
    extra     [converter::initial $options] \
    writes    [list "wrdata residue.data v(xadc.r1p) v(xadc.r1n)"]]

# ------------------------------------------------------------------------------
# run and figures
# ------------------------------------------------------------------------------

set deck [converter::deck $options "calibrate: on-chip calibration, then 16 DC inputs" $body]
set usage [converter::run $options $deck]

if {[converter::busy_at $options $inputs]} {
    error "calibration still busy when the inputs start, after $inputs periods"
}
set samples {}
for {set i 0} {$i < 16} {incr i} {
    lappend samples [expr {$inputs + $i}]
}
set codes [converter::codes $options $samples]

# Stage-1 output common mode at the end of the amplify phase before cal_start.
lassign [measure::read_columns [file join [dict get $options dir] residue.data] {0 1 2}] times outp outn
set t [expr {[converter::time_of $start] - 1e-9}]
set common [expr {0.5 * ([measure::value_at $times $outp $t] + [measure::value_at $times $outn $t])}]

if {[dict get $options print]} {
    puts "input (mV)   ideal   code"
    foreach code $converter::ideal level $levels value $codes {
        puts [format "%10.2f  %6d  %5d" [expr {1000 * $level}] $code $value]
    }
}
puts "codes calibrated: $codes"
converter::report cal_error_lsb [measure::endpoint_error $converter::ideal $codes]
converter::report gain_error_pct [measure::gain_error_pct $converter::ideal $codes] %.2f
converter::report cm_error_at_cal_start_mv [expr {1000 * abs($common - 0.55)}]
converter::report run_minutes [dict get $usage minutes] %.1f
converter::report cpu_minutes_per_us [converter::cpu_per_us $usage [dict get $options stop]] %.2f
