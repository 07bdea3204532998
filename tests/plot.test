# ------------------------------------------------------------------------------
# plot.test  known answers for the datasheet plots
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc tone {points bin amplitude} {
    set values {}
    for {set n 0} {$n < $points} {incr n} {
        lappend values [expr {100.0 + $amplitude * sin(2.0 * acos(-1.0) * $bin * $n / $points)}]
    }
    return $values
}

test spectrum-full-scale {a full-scale tone reads 0 dB in its own bin} -body {
    near [lindex [plot::spectrum_db [tone 256 19 50.0] 50.0] 19] 0.0 1e-9
} -result 1

test spectrum-half {half the amplitude reads 6.02 dB down} -body {
    near [lindex [plot::spectrum_db [tone 256 19 25.0] 50.0] 19] -6.0206 1e-3
} -result 1

test spectrum-leak {other bins of a coherent tone lie far below} -body {
    expr {[lindex [plot::spectrum_db [tone 256 19 50.0] 50.0] 20] < -150}
} -result 1

test spectrum-length {a record that is not a power of two fails} -body {
    plot::spectrum_db [tone 100 3 1.0] 1.0
} -returnCodes error -match glob -result {*not a power of two*}

test ticks-round {ticks fall on round values} -body {
    plot::ticks 0 255
} -result {0.0 50.0 100.0 150.0 200.0 250.0}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
