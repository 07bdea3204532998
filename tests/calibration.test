# ------------------------------------------------------------------------------
# calibration.test  known answers for back-end codes and coefficients
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts calibration.tcl]

# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------

test crossings-rise {rising crossings of a triangle, interpolated} -body {
    calibration::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 rise
} -result {0.25 2.25}

test crossings-fall {falling crossings of the same triangle} -body {
    calibration::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 fall
} -result {1.75 3.75}

test crossings-direction {an unknown direction fails} -body {
    calibration::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-lengths {lists of unequal length fail} -body {
    calibration::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*equal length*}

test level-high-low {levels on either side of half the supply} -body {
    list [calibration::level {0 1 2} {0 1.2 1.2} 1.5 1.2 q] [calibration::level {0 1 2} {1.2 0 0} 1.5 1.2 q]
} -result {1 0}

test level-between {a node near half the supply fails} -body {
    calibration::level {0 1 2} {0 0.6 1.2} 1.0 1.2 dec12
} -returnCodes error -match glob -result {*dec12 is 0.600 V*between logic levels*}

test level-outside {a time outside the data fails} -body {
    calibration::level {0 1 2} {0 0 0} 3 1.2 dec12
} -returnCodes error -match glob -result {*outside the data*}

# ------------------------------------------------------------------------------
# back-end code
# ------------------------------------------------------------------------------
# Decisions are lo and hi of stages 4, 5 and 6, then flash bits 0, 1 and 2.

test tail-zero {residue zero: 8 + 4 + 2 + 1 LSB, in quarter LSB} -body {
    calibration::tail {1 0 1 0 1 0 1 0 0}
} -result 60

test tail-weights {stage 4 +1 counts 64, stage 5 -1 nothing, stage 6 8, two flash bits 8} -body {
    calibration::tail {1 1 0 0 1 0 1 1 0}
} -result 80

test tail-count {a missing decision fails} -body {
    calibration::tail {1 0 1 0 1 0 1 0}
} -returnCodes error -match glob -result {*needs 9 decisions*}

test tail-garbled {a decision that is not a bit fails} -body {
    calibration::tail {1 0 1 0 1 x 1 0 0}
} -returnCodes error -match glob -result {*'x' is not 0 or 1*}

# ------------------------------------------------------------------------------
# coefficients
# ------------------------------------------------------------------------------

# An ideal stage 3: every residue lands on the flash's middle threshold, and
# two of the four dithered codes fall on either side.
test coefficients-ideal {an ideal stage reads 64, 64 and offset 0} -body {
    set result [calibration::coefficients {60 60 64 64 28 28 32 32 92 92 96 96 28 28 32 32} 3]
    lmap key {weight_hi weight_lo offset} {dict get $result $key}
} -result {64 64 0}

test coefficients-unequal {unequal sums give B - A and B - C, rounded} -body {
    set result [calibration::coefficients {60 60 60 60 28 28 28 32 92 96 96 96 32 32 32 32} 3]
    lmap key {sum_a sum_b sum_c weight_hi weight_lo} {dict get $result $key}
} -result {116 380 128 66 63}

test coefficients-swapped {A above B reads a weight of zero, not its magnitude} -body {
    dict get [calibration::coefficients {60 60 60 60 92 96 96 96 28 28 28 32 28 28 28 32} 3] weight_hi
} -result 0

test coefficients-offset {a low Z reads a negative offset, floored as the logic does} -body {
    dict get [calibration::coefficients {56 56 56 57 28 28 32 32 92 92 96 96 28 28 32 32} 3] offset
} -result -6

test coefficients-stage1 {stage 1's offset is taken against 64 LSB} -body {
    dict get [calibration::coefficients [concat [lrepeat 4 256] [lrepeat 12 0]] 1] offset
} -result 2

test coefficients-count {fifteen codes fail} -body {
    calibration::coefficients [lrepeat 15 60] 3
} -returnCodes error -match glob -result {*needs 16 codes*}

test coefficients-garbled {a code that is not an integer fails} -body {
    calibration::coefficients [concat [lrepeat 15 60] 6.5] 3
} -returnCodes error -match glob -result {*'6.5' is not*}

# ------------------------------------------------------------------------------
# decisions against their inputs
# ------------------------------------------------------------------------------

test against-none {decisions that follow their inputs, or lie within the margin} -body {
    calibration::against {{0.3 0.125 0.04 1} {-0.3 0.125 0.04 0} {0.1 0.125 0.04 1}}
} -result 0

test against-high {a high decision 60 mV below its threshold counts, in either order} -body {
    list [calibration::against {{0.065 0.125 0.04 1} {0.3 0.125 0.04 1}}] \
        [calibration::against {{0.3 0.125 0.04 1} {0.065 0.125 0.04 1}}]
} -result {1 1}

test against-low {a low decision above its threshold counts, a negative threshold too} -body {
    calibration::against {{0.2 0.125 0.04 0} {0.0 -0.125 0.04 0} {-0.2 -0.125 0.04 1}}
} -result 3

test against-garbled {an entry without a decision fails} -body {
    calibration::against {{0.2 0.125 0.04}}
} -returnCodes error -match glob -result {*not input, threshold, margin and decision*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
