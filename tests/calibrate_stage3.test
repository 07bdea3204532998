# ------------------------------------------------------------------------------
# calibrate_stage3.test  control sequence of the stage-3 bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches calibrate_stage3.tcl]

# ------------------------------------------------------------------------------
# controls
# ------------------------------------------------------------------------------
# Conversions 0 to 15 fall in periods 6 to 21: Z in 6 to 9, A in 10 to 13,
# B in 14 to 17, C in 18 to 21.

test levels-cal {cal_en is set for the 16 conversions only} -body {
    join [stage3::levels 0 24] ""
} -result 000000111111111111111100

test levels-injection {inj_pos in A and B, inj_neg in C} -body {
    list [join [stage3::levels 1 24] ""] [join [stage3::levels 2 24] ""]
} -result {000000000011111111000000 000000000000000000111100}

test levels-force {force_hi in A alone, force_lo in every configuration} -body {
    list [join [stage3::levels 4 24] ""] [join [stage3::levels 5 24] ""]
} -result {000000000011110000000000 000000111111111111111100}

test levels-dither {conversion 0 meets dither 2 in period 8, den from period 5} -body {
    set d0 [stage3::levels 6 24]
    set d1 [stage3::levels 7 24]
    list [expr {[lindex $d0 8] + 2 * [lindex $d1 8]}] [expr {[lindex $d0 9] + 2 * [lindex $d1 9]}] \
        [join [lrange [stage3::levels 8 24] 3 7] ""] [join [lrange $d0 0 4] ""]
} -result {2 3 00111 00000}

test control-pwl {one edge per change, after the clock edge and the logic's delay} -body {
    set text [stage3::control_pwl {0 0 1 1 0} 1e-9 1.2]
    string map {" " ,} $text
} -result {pwl(0,0,1.0611e-07,0,1.0621e-07,1.2,2.0611e-07,1.2,2.0621e-07,0)}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
