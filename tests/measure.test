# ------------------------------------------------------------------------------
# measure.test  known answers for the measurement procedures
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases measure]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set ideal {8 24 40 56 72 88 104 120 136 152 168 184 200 216 232 248}

# ------------------------------------------------------------------------------
# endpoint fit
# ------------------------------------------------------------------------------

test endpoint-exact {a straight line has no error} -body {
    set codes {}
    foreach x $ideal { lappend codes [expr {2 * $x + 3}] }
    near [measure::endpoint_error $ideal $codes] 0 1e-12
} -result 1

test endpoint-one-lsb {one code one LSB high, gain and offset removed} -body {
    set codes $ideal
    lset codes 6 105
    measure::endpoint_error $ideal $codes
} -result 1.0

test endpoint-gain {a gain error alone is fitted out} -body {
    set codes {}
    foreach x $ideal { lappend codes [expr {round(0.98 * $x + 1)}] }
    expr {[measure::endpoint_error $ideal $codes] < 0.51}
} -result 1

test endpoint-worst-first {the larger error is found when it comes first} -body {
    set codes $ideal
    lset codes 3 [expr {[lindex $ideal 3] - 2}]
    lset codes 9 [expr {[lindex $ideal 9] + 1}]
    measure::endpoint_error $ideal $codes
} -result 2.0

test endpoint-worst-last {the larger error is found when it comes last} -body {
    set codes $ideal
    lset codes 3 [expr {[lindex $ideal 3] + 1}]
    lset codes 9 [expr {[lindex $ideal 9] - 2}]
    measure::endpoint_error $ideal $codes
} -result 2.0

test endpoint-missing {an empty list fails} -body {
    measure::endpoint_error {} {}
} -returnCodes error -match glob -result {*needs at least 3*}

test endpoint-garbled {a code that is no number fails} -body {
    set codes $ideal
    lset codes 4 x7
    measure::endpoint_error $ideal $codes
} -returnCodes error -match glob -result {*not a number*}

test endpoint-unequal {lists of unequal length fail} -body {
    measure::endpoint_error $ideal [lrange $ideal 1 end]
} -returnCodes error -match glob -result {*unequal length*}

# ------------------------------------------------------------------------------
# full-scale gain error
# ------------------------------------------------------------------------------

test gain-exact {codes on the ideal line have no gain error} -body {
    near [measure::gain_error_pct $ideal $ideal] 0 1e-12
} -result 1

test gain-compressed {codes 11 to 237 for 8 to 248 read 5.8 % low} -body {
    set codes {}
    foreach x $ideal { lappend codes [expr {11 + ($x - 8) * 226.0 / 240}] }
    format %.3f [measure::gain_error_pct $ideal $codes]
} -result -5.833

test gain-expanded {codes 7 to 250 read 1.25 % high, not low} -body {
    set codes $ideal
    lset codes 0 7
    lset codes end 250
    format %.3f [measure::gain_error_pct $ideal $codes]
} -result 1.250

test gain-offset {an offset alone is no gain error} -body {
    set codes {}
    foreach x $ideal { lappend codes [expr {$x + 5}] }
    near [measure::gain_error_pct $ideal $codes] 0 1e-12
} -result 1

test gain-missing {a single code fails} -body {
    measure::gain_error_pct {8} {8}
} -returnCodes error -match glob -result {*needs at least 2*}

test gain-garbled {a code that is no number fails} -body {
    set codes $ideal
    lset codes end nan
    measure::gain_error_pct $ideal $codes
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# phase margin
# ------------------------------------------------------------------------------
# Two-pole loop gain T = A0 / ((1 + jf/f1)(1 + jf/f2)), swept 20 points a decade.
# The exact margin is found by bisection on |T| = 1.

proc two_pole {a0 f1 f2 {sign 1}} {
    set freqs {}
    set real {}
    set imag {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {10.0 ** (1 + $i / 20.0)}]
        set x1 [expr {$f / $f1}]
        set x2 [expr {$f / $f2}]
        set dr [expr {1 - $x1 * $x2}]
        set di [expr {$x1 + $x2}]
        set d [expr {$dr * $dr + $di * $di}]
        lappend freqs $f
        lappend real [expr {$sign * $a0 * $dr / $d}]
        lappend imag [expr {-$sign * $a0 * $di / $d}]
    }
    list $freqs $real $imag
}

proc exact_margin {a0 f1 f2} {
    set low 10.0
    set high 1e11
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    expr {180.0 - (atan($f / $f1) + atan($f / $f2)) * 180.0 / acos(-1)}
}

test margin-52 {second pole at the gain-bandwidth product gives about 52 degrees} -body {
    lassign [two_pole 1e4 1e3 1e7] freqs real imag
    set margin [measure::phase_margin $freqs $real $imag]
    list [near $margin [exact_margin 1e4 1e3 1e7] 0.3] [near $margin 51.8 0.5]
} -result {1 1}

test margin-76 {second pole at four times the gain-bandwidth product gives about 76 degrees} -body {
    lassign [two_pole 1e4 1e3 4e7] freqs real imag
    near [measure::phase_margin $freqs $real $imag] [exact_margin 1e4 1e3 4e7] 0.3
} -result 1

test margin-sign {an inverted probe convention gives the same margin} -body {
    lassign [two_pole 1e4 1e3 1e7 -1] freqs real imag
    near [measure::phase_margin $freqs $real $imag] [exact_margin 1e4 1e3 1e7] 0.3
} -result 1

test margin-unity {the unity-gain frequency of a one-pole loop is A0 f1} -body {
    lassign [two_pole 1e4 1e3 1e12] freqs real imag
    expr {abs([measure::unity_frequency $freqs $real $imag] / 1e7 - 1) < 0.01}
} -result 1

test margin-no-crossing {a loop that never reaches unity fails} -body {
    lassign [two_pole 1e6 1e3 1e12] freqs real imag
    measure::phase_margin [lrange $freqs 0 50] [lrange $real 0 50] [lrange $imag 0 50]
} -returnCodes error -match glob -result {*never falls to unity*}

test margin-below-unity {a loop below unity at the lowest frequency fails} -body {
    lassign [two_pole 0.5 1e3 1e7] freqs real imag
    measure::phase_margin $freqs $real $imag
} -returnCodes error -match glob -result {*below unity*}

test margin-garbled {a sweep with nan fails} -body {
    lassign [two_pole 1e4 1e3 1e7] freqs real imag
    lset real 10 nan
    measure::phase_margin $freqs $real $imag
} -returnCodes error -match glob -result {*not a number*}

test margin-late-start {a sweep that starts past the first pole fails} -body {
    lassign [two_pole 1e4 1e3 1e7] freqs real imag
    measure::phase_margin [lrange $freqs 60 end] [lrange $real 60 end] [lrange $imag 60 end]
} -returnCodes error -match glob -result {*start it lower*}

test margin-order {frequencies that do not rise fail} -body {
    lassign [two_pole 1e4 1e3 1e7] freqs real imag
    measure::phase_margin [lreverse $freqs] $real $imag
} -returnCodes error -match glob -result {*rising*}

# ------------------------------------------------------------------------------
# settling error
# ------------------------------------------------------------------------------

test settle-positive {0.4992 against 0.5 is 0.16 percent} -body {
    near [measure::settle_error 0.4992 0.5] 0.16 1e-9
} -result 1

test settle-negative {a negative residue scales by its magnitude} -body {
    near [measure::settle_error -0.199 -0.2] 0.5 1e-9
} -result 1

test settle-overshoot {overshoot counts like undershoot} -body {
    near [measure::settle_error 0.201 0.2] 0.5 1e-9
} -result 1

test settle-zero {a final value of zero fails} -body {
    measure::settle_error 0.001 0.0
} -returnCodes error -match glob -result {*too close to zero*}

test settle-garbled {a value that is no number fails} -body {
    measure::settle_error abc 0.2
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# averages and power
# ------------------------------------------------------------------------------

test mean-ramp {the mean of v = t from 0.2 to 0.6 is 0.4 on uneven points} -body {
    near [measure::window_mean {0 0.05 0.3 0.31 0.7 1} {0 0.05 0.3 0.31 0.7 1} 0.2 0.6] 0.4 1e-12
} -result 1

test mean-step {a step at the middle of the window averages to one half} -body {
    near [measure::window_mean {0 1 1 2} {0 0 1 1} 0.5 1.5] 0.5 1e-12
} -result 1

test mean-outside {a window outside the data fails} -body {
    measure::window_mean {0 1 2} {1 1 1} 0.5 3
} -returnCodes error -match glob -result {*outside the data*}

test power-supply {1 mA drawn from 1.2 V is 1.2 mW} -body {
    near [measure::supply_power_mw {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 1.2 0 2e-9] 1.2 1e-12
} -result 1

test power-sign {a supply that absorbs power fails} -body {
    measure::supply_power_mw {0 1e-9 2e-9} {1e-3 1e-3 1e-3} 1.2 0 2e-9
} -returnCodes error -match glob -result {*absorbs power*}

# ------------------------------------------------------------------------------
# data files
# ------------------------------------------------------------------------------

test read-columns {wrdata columns are read in order} -body {
    measure::read_columns [file join $cases loop_gain.data] {0 1 3}
} -result {{1.000000e+03 1.000000e+04 1.000000e+05} {2.000000e+00 1.500000e+00 7.500000e-01} {5.000000e-01 -2.500000e-01 -1.000000e+00}}

test read-missing {a missing file fails} -body {
    measure::read_columns [file join $cases absent.data] {0 1}
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a line that is not all numbers fails} -body {
    measure::read_columns [file join $cases garbled.data] {0 1}
} -returnCodes error -match glob -result {*not a number*}

test read-empty {an empty file fails} -body {
    measure::read_columns [file join $cases empty.data] {0 1}
} -returnCodes error -match glob -result {*no data*}

test read-short {a column that is not there fails} -body {
    measure::read_columns [file join $cases loop_gain.data] {0 5}
} -returnCodes error -match glob -result {*no column 5*}

set failed $tcltest::numTests(Failed)
# ------------------------------------------------------------------------------
# SNDR of a coherent tone
# ------------------------------------------------------------------------------

proc tone {points bin amplitude {phase 0.0} {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $points} {incr n} {
        lappend values [expr {$offset + $amplitude * sin(2.0 * $pi * $bin * $n / $points + $phase)}]
    }
    return $values
}

test sndr-spur {a spur one tenth of the tone is 20 dB down, whatever the phase and offset} -body {
    set codes {}
    foreach a [tone 1024 101 100.0 0.3 128.0] b [tone 1024 37 10.0 1.1] {
        lappend codes [expr {$a + $b}]
    }
    near [measure::sndr_db $codes 101] 20.0 1e-6
} -result 1

test sndr-spur-half {a spur of half the size reads 6 dB better} -body {
    set codes {}
    foreach a [tone 1024 101 100.0] b [tone 1024 37 5.0] {
        lappend codes [expr {$a + $b}]
    }
    near [measure::sndr_db $codes 101] 26.0206 1e-3
} -result 1

test sndr-ideal-eight-bits {a full-scale sine rounded to 8 bits gives about 49.9 dB} -body {
    set codes {}
    foreach value [tone 4096 2039 127.5 0.0 127.5] {
        lappend codes [expr {min(255, max(0, round($value)))}]
    }
    set sndr [measure::sndr_db $codes 2039]
    expr {$sndr > 49.5 && $sndr < 50.3}
} -result 1

test sndr-wrong-bin {a tone looked for in the wrong bin fails or reads far below} -body {
    set codes {}
    foreach a [tone 1024 101 100.0] b [tone 1024 37 10.0] {
        lappend codes [expr {$a + $b}]
    }
    expr {[measure::sndr_db $codes 37] < -10}
} -result 1

test sndr-bad-bin {a bin at or above half the record fails} -body {
    measure::sndr_db [tone 64 3 1.0] 32
} -returnCodes error -match glob -result {*not between*}

test sndr-short {a record too short fails} -body {
    measure::sndr_db {1 2 3} 1
} -returnCodes error -match glob -result {*at least*}

test sndr-garbled {a record with a word that is not a number fails} -body {
    set codes [tone 64 3 1.0]
    lset codes 5 abc
    measure::sndr_db $codes 3
} -returnCodes error -match glob -result {*not a number*}

test sndr-flat {a record with no tone fails} -body {
    measure::sndr_db [lrepeat 64 7] 3
} -returnCodes error -match glob -result {*no tone*}

test read-codes {codes are read a line each, blank lines skipped} -body {
    measure::read_codes [file join $cases codes.txt]
} -result {12 200 37}

test read-codes-missing {a missing code file fails} -body {
    measure::read_codes [file join $cases no_such_codes.txt]
} -returnCodes error -match glob -result {*missing*}

test read-codes-garbled {a line that is not a code fails} -body {
    measure::read_codes [file join $cases codes_garbled.txt]
} -returnCodes error -match glob -result {*not a code*}

test read-codes-range {a code above 255 fails} -body {
    measure::read_codes [file join $cases codes_range.txt]
} -returnCodes error -match glob -result {*not a code*}

cleanupTests
exit [expr {$failed > 0}]
