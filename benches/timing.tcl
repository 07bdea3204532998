# ------------------------------------------------------------------------------
# timing.tcl  CPU time of a 10-period whole-converter transient
# ------------------------------------------------------------------------------
# The simulation-time check of the design review (case R5): the whole converter
# with its logic, 10 periods at mid-scale, with the options of the static and
# calibrate benches. Prints CPU minutes per simulated microsecond.

source [file join [file dirname [info script]] converter.tcl]

set options [converter::setup $argv]
set periods 10
set stop [converter::time_of $periods]
dict set options stop $stop

set level [converter::centre 136 [dict get $options vref]]
set schedule [lrepeat $periods $level]
set body [dict create \
    name      timing \
    options   [converter::transient_options] \
    vinp      [converter::pwl_text [converter::input_pwl $schedule 0 1 0.55]] \
    vinn      [converter::pwl_text [converter::input_pwl $schedule 0 -1 0.55]] \
    ripple    "dc 0" \
    rst_n     "pwl(0 0 60n 0 60.5n {vddc})" \
    cal_start "dc 0" \
    stop      $stop \
    save      "" \
    extra     [converter::initial $options] \
    writes    {}]

set deck [converter::deck $options "timing: 10 periods of the whole converter" $body]
set usage [converter::run $options $deck]
converter::report periods $periods %d
converter::report cpu_minutes [dict get $usage cpu_minutes] %.2f
converter::report cpu_minutes_per_us [converter::cpu_per_us $usage $stop] %.2f
