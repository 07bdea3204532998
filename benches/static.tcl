# ------------------------------------------------------------------------------
# static.tcl  16 DC inputs, clean and under supply ripple
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] converter.tcl]

set options [converter::setup $argv]
set vref [dict get $options vref]

# ------------------------------------------------------------------------------
# schedule, in periods
# ------------------------------------------------------------------------------
# Start-up, the 16 centres clean, then the same 16 with ripple switched on two
# periods earlier so that its first edge has passed, then the pipeline latency.
# The common-mode loops start near their settled levels, so a short start-up
# does; a start from a rail is the mdac1_cmfb bench's job.
set clean   6
set rippled 24
set stop   [expr {$rippled + 16 + $converter::latency}]

set levels {}
foreach code $converter::ideal {
    lappend levels [converter::centre $code $vref]
}
set schedule [concat [lrepeat $clean [lindex $levels 0]] $levels \
    [lrepeat [expr {$rippled - $clean - 16}] [lindex $levels end]] $levels]

dict set options stop [converter::time_of $stop]
set body [dict create \
    name      static \
    options   [converter::options] \
    vinp      [converter::pwl_text [converter::input_pwl $schedule 0 1 0.55]] \
    vinn      [converter::pwl_text [converter::input_pwl $schedule 0 -1 0.55]] \
    ripple    [converter::pwl_text [converter::ripple_pwl [converter::time_of [expr {$rippled - 2}]] [converter::time_of $stop]]] \
    rst_n     "pwl(0 0 60n 0 60.5n {vddc})" \
    cal_start "dc 0" \
    stop      [converter::time_of $stop] \
    save      "" \
    extra     [converter::initial $options] \
    writes    {}]

# ------------------------------------------------------------------------------
# run and figures
# ------------------------------------------------------------------------------

set deck [converter::deck $options "static: 16 DC inputs, clean and under supply ripple" $body]
set usage [converter::run $options $deck]

set samples_clean {}
set samples_ripple {}
for {set i 0} {$i < 16} {incr i} {
    lappend samples_clean [expr {$clean + $i}]
    lappend samples_ripple [expr {$rippled + $i}]
}
set codes_clean [converter::codes $options $samples_clean]
set codes_ripple [converter::codes $options $samples_ripple]

set shift 0
foreach a $codes_clean b $codes_ripple {
    set shift [expr {max($shift, abs($a - $b))}]
}

if {[dict get $options print]} {
    puts "input (mV)   ideal   clean   ripple"
    foreach code $converter::ideal level $levels a $codes_clean b $codes_ripple {
        puts [format "%10.2f  %6d  %6d  %7d" [expr {1000 * $level}] $code $a $b]
    }
}
puts "codes clean: $codes_clean"
puts "codes ripple: $codes_ripple"
converter::report raw_error_lsb [measure::endpoint_error $converter::ideal $codes_clean]
converter::report ripple_shift_lsb $shift %.0f
converter::report power_mw [converter::power $options $clean [expr {$clean + 16}]]
converter::report run_minutes [dict get $usage minutes] %.1f
converter::report cpu_minutes_per_us [converter::cpu_per_us $usage [dict get $options stop]] %.2f
