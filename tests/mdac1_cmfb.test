# ------------------------------------------------------------------------------
# mdac1_cmfb.test  known answers for the rail-start bench's figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mdac1_cmfb.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc start {cm periods} {
    dict create cm $cm periods $periods
}

# ------------------------------------------------------------------------------
# worst start
# ------------------------------------------------------------------------------
# 0.538 V lies 12 mV below vcm and 0.559 V 9 mV above, so a lost sign would
# pick the second.

test worst-below {the start farther below vcm sets error and final value} -body {
    set figures [cmfb::worst [list [start 0.538 3] [start 0.559 5]]]
    list [near [dict get $figures cm_error_mv] 12.0 1e-9] \
        [near [dict get $figures cm_final_mv] 538.0 1e-9] [dict get $figures cm_settle_periods]
} -result {1 1 5}

test worst-order {the same figures with the starts swapped} -body {
    set figures [cmfb::worst [list [start 0.559 5] [start 0.538 3]]]
    list [near [dict get $figures cm_error_mv] 12.0 1e-9] \
        [near [dict get $figures cm_final_mv] 538.0 1e-9] [dict get $figures cm_settle_periods]
} -result {1 1 5}

test worst-above {a start above vcm can be the worse} -body {
    set figures [cmfb::worst [list [start 0.5452 7] [start 0.5602 2]]]
    list [near [dict get $figures cm_error_mv] 10.2 1e-9] \
        [near [dict get $figures cm_final_mv] 560.2 1e-9] [dict get $figures cm_settle_periods]
} -result {1 1 7}

test worst-empty {no start is an error} -body {
    cmfb::worst {}
} -returnCodes error -match glob -result {no start*}

# ------------------------------------------------------------------------------
# log
# ------------------------------------------------------------------------------

test read-start {both figures read from a log} -body {
    set start [cmfb::read_start "Total analysis time (seconds) = 312.1\ncm_1us_v = 0.545146\nsettle_periods = 5\n"]
    list [near [dict get $start cm] 0.545146 1e-12] [dict get $start periods]
} -result {1 5}

test read-missing-cm {a log without the common mode fails} -body {
    cmfb::read_start "settle_periods = 5\n"
} -returnCodes error -match glob -result {no common mode*}

test read-garbled-cm {a common mode that is not a number fails} -body {
    cmfb::read_start "cm_1us_v = nan(ind)\nsettle_periods = 5\n"
} -returnCodes error -match glob -result {no common mode*}

test read-missing-periods {a log without the period count fails} -body {
    cmfb::read_start "cm_1us_v = 0.545146\n"
} -returnCodes error -match glob -result {no settling*}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

set template "* title\n.option reltol=1e-3\n\n.param high_start = 1\nvsa vdda 0 {vdd}\n.end"

test deck-low {the low start sets high_start to 0 after the run's files} -body {
    set lines [split [cmfb::deck $template /run/header.spice /run/cells.spice 0] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [lsearch -inline $lines {.param high_start*}] [lsearch -all $lines {* title}]
} -result {{* mdac1_cmfb, low start} {.include /run/header.spice} {.include /run/cells.spice} {.param high_start = 0} {}}

test deck-high {the high start keeps every other line} -body {
    set lines [split [cmfb::deck $template h.spice c.spice 1] \n]
    list [llength $lines] [lsearch -inline $lines {.param high_start*}] [lindex $lines end]
} -result {8 {.param high_start = 1} .end}

test deck-no-parameter {a template without high_start fails} -body {
    cmfb::deck "* title\n.end" h.spice c.spice 1
} -returnCodes error -match glob -result {*sets high_start 0 times*}

test deck-two-parameters {a template that sets high_start twice fails} -body {
    cmfb::deck "* title\n.param high_start = 1\n.param high_start = 0\n.end" h.spice c.spice 1
} -returnCodes error -match glob -result {*sets high_start 2 times*}

cleanupTests
