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

# ------------------------------------------------------------------------------
# scan chain
# ------------------------------------------------------------------------------

set reset_values {1 {256 256 0} 2 {128 128 0} 3 {64 64 0}}

test chain-length {the control register and nine coefficients make 95 bits} -body {
    llength [converter::chain_bits $reset_values]
} -result 95

test chain-order {control first, then stage 1's weight_lo from its least bit} -body {
    set bits [converter::chain_bits {1 {1 0 0} 2 {0 0 0} 3 {0 0 0}} 2]
    list [lsearch -all $bits 1]
} -result {{1 2}}

test chain-fields {stage 2's weight_hi starts at bit 43, stage 3's offset at 84} -body {
    set bits [converter::chain_bits {1 {0 0 0} 2 {0 3 0} 3 {0 0 1}}]
    lsearch -all $bits 1
} -result {43 44 84}

test chain-negative-offset {a negative offset is eleven bits of two's complement} -body {
    set bits [converter::chain_bits {1 {0 0 -2} 2 {0 0 0} 3 {0 0 0}}]
    list [lindex $bits 22] [lsearch -all $bits 1]
} -result {0 {23 24 25 26 27 28 29 30 31 32}}

test chain-too-wide {a weight of 1024 does not fit} -body {
    converter::chain_bits {1 {1024 0 0} 2 {0 0 0} 3 {0 0 0}}
} -returnCodes error -match glob -result {*does not fit*}

test chain-missing-stage {coefficients without stage 3 fail} -body {
    converter::chain_bits {1 {0 0 0} 2 {0 0 0}}
} -returnCodes error -match glob -result {*no coefficients for stage 3*}

test chain-garbled {a coefficient that is not an integer fails} -body {
    converter::chain_bits {1 {0 x 0} 2 {0 0 0} 3 {0 0 0}}
} -returnCodes error -match glob -result {*not an integer*}

proc pwl_points {text} {
    regexp {^pwl\((.*)\)$} $text -> inner
    set points {}
    foreach {time level} $inner {
        lappend points $time [string map {*vddc ""} $level]
    }
    return $points
}

test scan-clock {one rising edge a bit, the first half a period after the start} -body {
    set scan [converter::scan_sources {1 0 1} 20e-9 5e-9 60e-9 100e-9]
    set points [pwl_points [dict get $scan scan_clk]]
    set rises {}
    foreach {time level} $points {
        if {$level == 1 && [info exists last] && $last == 0} { lappend rises [format %.4g $time] }
        set last $level
    }
    set rises
} -result {2.3e-08 2.8e-08 3.3e-08}

test scan-data {scan_in settles before each rising edge and holds past it} -body {
    set scan [converter::scan_sources {1 0 1} 20e-9 5e-9 60e-9 100e-9]
    lmap value [pwl_points [dict get $scan scan_in]] {format %.4g $value}
} -result {0 0 2e-08 0 2.05e-08 1 2.5e-08 1 2.55e-08 0 3e-08 0 3.05e-08 1}

test scan-update {scan_update rises and falls when asked} -body {
    set scan [converter::scan_sources {1 0 1} 20e-9 5e-9 60e-9 100e-9]
    lmap value [pwl_points [dict get $scan scan_update]] {format %.4g $value}
} -result {0 0 6e-08 0 6.05e-08 1 1e-07 1 1.005e-07 0}

test scan-update-early {an update that would rise during the shift fails} -body {
    converter::scan_sources {1 0 1} 20e-9 5e-9 30e-9 100e-9
} -returnCodes error -match glob -result {*update must rise after the shift*}

# ------------------------------------------------------------------------------
# decisions and corrected codes
# ------------------------------------------------------------------------------
# In the case, lclk_d rises 5.5 ns + m 50 ns and falls 25 ns later, and each
# decision of samples 0 and 1 is set 10 ns before the edge that takes it.

test decisions-known {each decision is read at its own stage's edge} -body {
    converter::decisions [dict create dir [file join $cases decisions]] {0 1}
} -result {{1 0 1 1 0 0 1 0 1 0 0 1 1 1 0} {0 1 0 0 1 1 0 1 0 1 1 0 0 0 1}}

test decisions-no-edge {a sample whose edges lie after the record fails} -body {
    converter::decisions [dict create dir [file join $cases decisions]] {7}
} -returnCodes error -match glob -result {*no lclk edge*}

test decisions-missing {a record without the decisions fails} -body {
    converter::decisions [dict create dir [file join $cases bus]] {0}
} -returnCodes error -match glob -result {*no value recorded for lclk_d*}

# D = 0 in every stage and two flash comparators above: mid-scale, code 128
set middle {1 0 1 0 1 0 1 0 1 0 1 0 1 1 0}

test corrected-middle {zero decisions and a middle flash give code 128} -body {
    converter::corrected_code $middle
} -result 128

test corrected-offset-sign {stage 1's offset of +2 LSB is taken off} -body {
    converter::corrected_code $middle {1 {256 256 8} 2 {128 128 0} 3 {64 64 0}}
} -result 126

test corrected-weight {stage 1's weight_lo counts for lo, weight_hi for hi} -body {
    list [converter::corrected_code $middle {1 {260 300 0} 2 {128 128 0} 3 {64 64 0}}] \
        [converter::corrected_code [lreplace $middle 1 1 1] {1 {260 300 0} 2 {128 128 0} 3 {64 64 0}}]
} -result {129 204}

test corrected-rounding {a quarter-LSB sum rounds half up} -body {
    list [converter::corrected_code $middle {1 {257 256 0} 2 {128 128 0} 3 {64 64 0}}] \
        [converter::corrected_code $middle {1 {258 256 0} 2 {128 128 0} 3 {64 64 0}}]
} -result {128 129}

test corrected-clip {every decision high clips at 255, every one low at 0} -body {
    list [converter::corrected_code [lrepeat 15 1]] [converter::corrected_code [lrepeat 15 0] {1 {256 256 40} 2 {128 128 0} 3 {64 64 0}}]
} -result {255 0}

test corrected-short {fourteen decisions fail} -body {
    converter::corrected_code [lrange $middle 1 end]
} -returnCodes error -match glob -result {*14 decisions*}

test corrected-unknown {an unknown decision fails} -body {
    converter::corrected_code [lreplace $middle 3 3 x]
} -returnCodes error -match glob -result {*not 0 or 1*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
