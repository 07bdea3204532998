# ------------------------------------------------------------------------------
# mdac1_post.test  known answers for the mdac1 post scripts
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mdac1]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# running a post script
# ------------------------------------------------------------------------------
# The script runs from the project root, as signoff starts it, on one case
# folder. Returns the exit status and the printed figures as a dict.

proc post {script folder} {
    global root
    set saved [pwd]
    cd $root
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join benches $script] 2>@1} output options]
    cd $saved
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list exit $code text $output]
    }
    set result [dict create exit 0 text $output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------
# The case files hold four stretched amplify phases with inputs +0.475,
# -0.475, +0.15 and -0.15 V, residues 1.98 * input - 0.49 * decision, and
# errors of 0.15, 0.05, 0.10 and 0.02 % at 22 ns, the worst first or last.

test settle-worst-first {the worst error is found in the first phase} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_worst_first]]
    list [dict get $figures exit] [near [dict get $figures settle_error_pct] 0.15 1e-4]
} -result {0 1}

test settle-worst-last {the worst error is found in the last phase} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_worst_last]]
    list [dict get $figures exit] [near [dict get $figures settle_error_pct] 0.15 1e-4]
} -result {0 1}

test settle-gain {gain and DAC step come out of the fit with their signs} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_worst_first]]
    list [near [dict get $figures stage_gain] 1.98 1e-4] [near [dict get $figures dac_step_mv] 490.0 0.05]
} -result {1 1}

test settle-wrong-decision {a full-scale input decided the wrong way fails} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_wrong_decision]]
    list [dict get $figures exit] [string match "*decided as 0*" [dict get $figures text]]
} -result {1 1}

test settle-three-phases {a run with a stretched phase short fails} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_three_phases]]
    list [dict get $figures exit] [string match "*3 stretched*" [dict get $figures text]]
} -result {1 1}

test settle-garbled {a value that is no number fails} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_garbled]]
    list [dict get $figures exit] [string match "*not a number*" [dict get $figures text]]
} -result {1 1}

test settle-missing {a run folder without settle.txt fails} -body {
    set figures [post mdac1_settle_post.tcl [makeDirectory settle_missing]]
    list [dict get $figures exit] [string match "*missing*" [dict get $figures text]]
} -cleanup {
    removeDirectory settle_missing
} -result {1 1}

# ------------------------------------------------------------------------------
# loop gain
# ------------------------------------------------------------------------------
# Differential loop 1000 / ((1 + jf/100 kHz)(1 + jf/200 MHz)), common-mode loop
# -30 / ((1 + jf/1 MHz)(1 + jf/100 MHz)), 20 points a decade from 10 kHz, so
# the first point of the differential loop lies 0.04 dB below 60 dB. The exact
# margins are found here by bisection on |T| = 1.

proc exact_loop {a0 f1 f2} {
    set low 1e3
    set high 1e11
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    set margin [expr {180.0 - (atan($f / $f1) + atan($f / $f2)) * 180.0 / acos(-1)}]
    return [list $margin [expr {$f / 1e6}]]
}

test loop-differential {differential margin, crossover and DC gain} -body {
    set figures [post mdac1_loop_post.tcl [file join $cases loop_known]]
    lassign [exact_loop 1000.0 1e5 2e8] margin unity
    list [dict get $figures exit] \
        [near [dict get $figures phase_margin_deg] $margin 0.3] \
        [near [dict get $figures unity_gain_mhz] $unity [expr {0.01 * $unity}]] \
        [near [dict get $figures dc_loop_gain_db] 59.96 0.01]
} -result {0 1 1 1}

test loop-common-mode {common-mode margin with the opposite probe sign} -body {
    set figures [post mdac1_loop_post.tcl [file join $cases loop_known]]
    lassign [exact_loop 30.0 1e6 1e8] margin unity
    list [near [dict get $figures cm_phase_margin_deg] $margin 0.3] \
        [near [dict get $figures cm_unity_gain_mhz] $unity [expr {0.01 * $unity}]] \
        [near [dict get $figures cm_dc_loop_gain_db] 29.54 0.01]
} -result {1 1 1}

test loop-margins-differ {the two loops are not confused} -body {
    set figures [post mdac1_loop_post.tcl [file join $cases loop_known]]
    expr {abs([dict get $figures phase_margin_deg] - [dict get $figures cm_phase_margin_deg]) > 5}
} -result 1

test loop-missing {a run folder without loop_cm.txt fails} -body {
    set figures [post mdac1_loop_post.tcl [file join $cases loop_missing]]
    list [dict get $figures exit] [string match "*loop_cm.txt is missing*" [dict get $figures text]]
} -result {1 1}

test loop-garbled {a line that is no number fails} -body {
    set figures [post mdac1_loop_post.tcl [file join $cases loop_garbled]]
    list [dict get $figures exit] [string match "*not a number*" [dict get $figures text]]
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
