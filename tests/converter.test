# ------------------------------------------------------------------------------
# converter.test  known answers for the whole-converter bench helpers
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches converter.tcl]
set cases [file join $root tests cases converter]

# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------

test centre-mid {code 128 is centred half an LSB above zero} -body {
    format %.6f [converter::centre 128 0.5]
} -result 0.001953

test centre-low {code 8 is centred 119.5 LSB below zero} -body {
    format %.5f [converter::centre 8 0.5]
} -result -0.46680

test time-of {period 3 starts 155 ns into the run} -body {
    format %.3g [converter::time_of 3]
} -result 1.55e-07

test input-pwl {levels step 20 ns before their sample, repeats add no step} -body {
    set points [converter::input_pwl {0.1 0.1 -0.2} 0 1 0.55]
    lmap value $points {format %.4g $value}
} -result {0 0.6 8.5e-08 0.6 8.55e-08 0.45}

test clock-source {edges of 0.5 ns in four segments, a 50 ns repeat from the first edge} -body {
    regexp {^pwl\((.*)\) r=(.*)$} [converter::clock_source] -> points repeat
    list [llength $points] [lrange $points 2 11] [lrange $points end-1 end] $repeat
} -result {24 {4.75n 0*vddc 4.875n 0.25*vddc 5n 0.5*vddc 5.125n 0.75*vddc 5.25n 1*vddc} {54.75n 0*vddc} 4.75n}

test clock-source-fall {the falling edge starts 24.5 ns after the rising edge ends} -body {
    regexp {^pwl\((.*)\) r=} [converter::clock_source] -> points
    lrange $points 12 21
} -result {29.75n 1*vddc 29.875n 0.75*vddc 30n 0.5*vddc 30.125n 0.25*vddc 30.25n 0*vddc}

# ------------------------------------------------------------------------------
# VCD
# ------------------------------------------------------------------------------

test vcd-levels {levels follow the value changes} -body {
    set changes [converter::read_vcd [file join $cases codes.vcd]]
    list [converter::level_at $changes code1_d 0.5e-9] [converter::level_at $changes code1_d 1.5e-9] \
        [converter::level_at $changes code0_d 0.5e-9] [converter::level_at $changes code0_d 3e-9] \
        [converter::level_at $changes cal_busy_d 2e-9] [converter::level_at $changes cal_busy_d 2.6e-9]
} -result {0 1 x 1 0 1}

test vcd-missing {a missing file fails} -body {
    converter::read_vcd [file join $cases absent.vcd]
} -returnCodes error -match glob -result {*missing*}

test vcd-garbled {a garbled time fails} -body {
    converter::read_vcd [file join $cases garbled.vcd]
} -returnCodes error -match glob -result {*bad time*}

test vcd-unknown-signal {a signal that was never recorded fails} -body {
    converter::level_at [converter::read_vcd [file join $cases codes.vcd]] code7_d 1e-9
} -returnCodes error -match glob -result {*no value recorded*}

# ------------------------------------------------------------------------------
# codes
# ------------------------------------------------------------------------------
# Sample s is read at 5 ns + (s + 5) 50 ns + 25 ns, so sample 0 at 280 ns and
# sample 1 at 330 ns.

proc bus_options {} {
    dict create dir [file join $::cases bus] stop 1e-6
}

test codes-bus {bits are weighted from code0 up} -body {
    converter::codes [bus_options] {0 1}
} -result {177 28}

test codes-unknown {an unknown bit fails} -body {
    converter::codes [bus_options] {3}
} -returnCodes error -match glob -result {*code bit 7 of sample 3 is 'x'*}

test codes-after-end {a sample read after the run fails} -body {
    converter::codes [dict create dir [file join $cases bus] stop 300e-9] {1}
} -returnCodes error -match glob -result {*after the end of the run*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
