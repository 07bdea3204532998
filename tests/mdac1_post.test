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
# The last phase lasts 500 ns. In settle_doublet its residue is still 0.05 %
# off its final value 70 ns in, after 0.07 % at 22 ns.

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

test settle-long-phase {the long phase's own errors are printed} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_worst_last]]
    list [dict get $figures exit] \
        [near [dict get $figures long_phase_error_22ns_pct] 0.15 1e-4] \
        [near [dict get $figures long_phase_error_70ns_pct] 0.0 1e-4]
} -result {0 1 1}

test settle-doublet {a slow tail shows 70 ns into the long phase} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_doublet]]
    list [dict get $figures exit] \
        [near [dict get $figures long_phase_error_22ns_pct] 0.07 1e-4] \
        [near [dict get $figures long_phase_error_70ns_pct] 0.05 1e-4] \
        [near [dict get $figures settle_error_pct] 0.15 1e-4]
} -result {0 1 1 1}

test settle-short-last {a run without a long phase fails} -body {
    set figures [post mdac1_settle_post.tcl [file join $cases settle_short_last]]
    list [dict get $figures exit] [string match "*no amplify phase of 300 ns*" [dict get $figures text]]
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

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
