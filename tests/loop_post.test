# ------------------------------------------------------------------------------
# loop_post.test  known answers for the loop-gain post script
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loop]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# running the post script
# ------------------------------------------------------------------------------
# The script runs from the project root, as signoff starts it, on one case
# folder. Returns the exit status and the printed figures as a dict.

proc post {folder args} {
    global root
    set saved [pwd]
    cd $root
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join benches loop_post.tcl] {*}$args 2>@1} output options]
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
# known loops
# ------------------------------------------------------------------------------
# Each file holds A0 / ((1 + jf/f1)(1 + jf/f2)), 20 points a decade from
# 10 kHz. In worst_full the full residue gives the smaller margin of every
# loop and the positive booster the smaller of the two boosters; worst_zero
# holds the same files with zero and full, and p and n, exchanged. The exact
# margins are found here by bisection on |T| = 1.

proc exact_loop {a0 f1 f2} {
    set a0 [expr {abs($a0)}]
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

set good(diff)   [exact_loop 1000 1e5 2e8]
set bad(diff)    [exact_loop 300 3e5 1.2e8]
set good(cm)     [exact_loop -30 1e6 1e8]
set bad(cm)      [exact_loop -20 1e6 4e7]
set good(boost)  [exact_loop 16 5e6 3e8]
set other(boost) [exact_loop -14 6e6 2.5e8]
set bad(boost)   [exact_loop 16 5e6 1.5e8]

test loop-worst-full {the smaller margins are found at full residue} -body {
    set figures [post [file join $cases worst_full]]
    list [dict get $figures exit] \
        [near [dict get $figures phase_margin_deg] [lindex $bad(diff) 0] 0.3] \
        [near [dict get $figures cm_phase_margin_deg] [lindex $bad(cm) 0] 0.3] \
        [near [dict get $figures booster_phase_margin_deg] [lindex $bad(boost) 0] 0.3]
} -result {0 1 1 1}

test loop-worst-zero {the smaller margins are found at zero residue} -body {
    set figures [post [file join $cases worst_zero]]
    list [dict get $figures exit] \
        [near [dict get $figures phase_margin_deg] [lindex $bad(diff) 0] 0.3] \
        [near [dict get $figures cm_phase_margin_deg] [lindex $bad(cm) 0] 0.3] \
        [near [dict get $figures booster_phase_margin_deg] [lindex $bad(boost) 0] 0.3]
} -result {0 1 1 1}

test loop-cases-apart {zero and full residue keep their own figures} -body {
    set figures [post [file join $cases worst_full]]
    list [near [dict get $figures phase_margin_zero_deg] [lindex $good(diff) 0] 0.3] \
        [near [dict get $figures phase_margin_full_deg] [lindex $bad(diff) 0] 0.3] \
        [near [dict get $figures cm_phase_margin_zero_deg] [lindex $good(cm) 0] 0.3] \
        [near [dict get $figures cm_phase_margin_full_deg] [lindex $bad(cm) 0] 0.3] \
        [near [dict get $figures booster_phase_margin_zero_deg] [lindex $good(boost) 0] 0.3] \
        [near [dict get $figures booster_phase_margin_full_deg] [lindex $bad(boost) 0] 0.3]
} -result {1 1 1 1 1 1}

test loop-exchanged {the exchanged folder swaps the zero and full figures} -body {
    set figures [post [file join $cases worst_zero]]
    list [near [dict get $figures phase_margin_zero_deg] [lindex $bad(diff) 0] 0.3] \
        [near [dict get $figures phase_margin_full_deg] [lindex $good(diff) 0] 0.3] \
        [near [dict get $figures booster_phase_margin_zero_deg] [lindex $bad(boost) 0] 0.3] \
        [near [dict get $figures booster_phase_margin_full_deg] [lindex $good(boost) 0] 0.3]
} -result {1 1 1 1}

test loop-crossover {unity-gain frequencies and DC gains} -body {
    set figures [post [file join $cases worst_full]]
    set diff_unity [lindex $good(diff) 1]
    set cm_unity [lindex $bad(cm) 1]
    list [near [dict get $figures unity_gain_zero_mhz] $diff_unity [expr {0.01 * $diff_unity}]] \
        [near [dict get $figures cm_unity_gain_full_mhz] $cm_unity [expr {0.01 * $cm_unity}]] \
        [near [dict get $figures dc_loop_gain_zero_db] 59.96 0.01] \
        [near [dict get $figures cm_dc_loop_gain_zero_db] 29.54 0.01] \
        [near [dict get $figures booster_dc_loop_gain_db] 22.92 0.01]
} -result {1 1 1 1 1}

test loop-booster-unity {the slowest booster's crossover is printed} -body {
    set figures [post [file join $cases worst_full]]
    set slowest [lindex $bad(boost) 1]
    foreach pair [list $good(boost) $other(boost)] {
        if {[lindex $pair 1] < $slowest} { set slowest [lindex $pair 1] }
    }
    near [dict get $figures booster_unity_gain_mhz] $slowest [expr {0.01 * $slowest}]
} -result 1

test loop-prefix {a stage name prefixes every figure} -body {
    set figures [post [file join $cases worst_full] stage2]
    list [dict get $figures exit] \
        [near [dict get $figures stage2_phase_margin_deg] [lindex $bad(diff) 0] 0.3] \
        [near [dict get $figures stage2_cm_phase_margin_deg] [lindex $bad(cm) 0] 0.3] \
        [dict exists $figures phase_margin_deg]
} -result {0 1 1 0}

test loop-bad-prefix {a stage name that is no plain word fails} -body {
    set figures [post [file join $cases worst_full] "Stage 2"]
    list [dict get $figures exit] [string match "*lower-case stage name*" [dict get $figures text]]
} -result {1 1}

test loop-without-boosters {without boosters the other loops are read and no booster figure is printed} -body {
    set figures [post [file join $cases missing] --without-boosters]
    list [dict get $figures exit] \
        [near [dict get $figures phase_margin_deg] [lindex $bad(diff) 0] 0.3] \
        [dict exists $figures booster_phase_margin_deg]
} -result {0 1 0}

test loop-without-boosters-prefix {the option and a stage name go together} -body {
    set figures [post [file join $cases worst_full] --without-boosters stage2]
    list [dict get $figures exit] [dict exists $figures stage2_cm_phase_margin_deg] \
        [dict exists $figures stage2_booster_phase_margin_deg]
} -result {0 1 0}

test loop-missing {a run folder without one booster file fails} -body {
    set figures [post [file join $cases missing]]
    list [dict get $figures exit] [string match "*loop_boostn_full.txt is missing*" [dict get $figures text]]
} -result {1 1}

test loop-garbled {a line that is no number fails} -body {
    set figures [post [file join $cases garbled]]
    list [dict get $figures exit] [string match "*not a number*" [dict get $figures text]]
} -result {1 1}

test loop-no-folder {a run without SIGNOFF_DIR fails} -body {
    set saved [pwd]
    cd $root
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join benches loop_post.tcl] 2>@1} output]
    cd $saved
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
