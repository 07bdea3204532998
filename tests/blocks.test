# ------------------------------------------------------------------------------
# blocks.test  known answers for the block runs' measurements
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches blocks.tcl]
set cases [file join $root tests cases blocks]
set work  [file join $root build blocks_test]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of x, lo, hi and residue from given parameters, over the settings
# that the transfer runs use.
proc residues {gain offset step_lo step_hi} {
    set rows {}
    foreach {x decision} $blocks::settings {
        set lo [expr {$decision >= 0}]
        set hi [expr {$decision > 0}]
        lappend rows $x $lo $hi [expr {$gain * $x + $offset + $step_lo * (1 - $lo) - $step_hi * $hi}]
    }
    return $rows
}

proc fitted {fit} {
    format "%.6f %.6f %.6f %.6f" [dict get $fit gain] [dict get $fit offset] \
        [dict get $fit step_lo] [dict get $fit step_hi]
}

# ------------------------------------------------------------------------------
# fit of gain, steps and offset
# ------------------------------------------------------------------------------

test fit-ideal {ideal residues give gain 2, steps 1, offset 0} -body {
    fitted [blocks::fit_stage [residues 2.0 0.0 1.0 1.0]]
} -result {2.000000 0.000000 1.000000 1.000000}

test fit-known {unequal steps, a gain error and an offset are recovered} -body {
    fitted [blocks::fit_stage [residues 1.93 -0.012 0.97 1.04]]
} -result {1.930000 -0.012000 0.970000 1.040000}

test fit-signs {negative offset and steps that swap sizes keep their signs} -body {
    fitted [blocks::fit_stage [residues 2.02 0.008 1.04 0.97]]
} -result {2.020000 0.008000 1.040000 0.970000}

test fit-order {the order of the settings does not matter} -body {
    set rows [residues 1.93 -0.012 0.97 1.04]
    set reversed {}
    for {set i [expr {[llength $rows] - 4}]} {$i >= 0} {incr i -4} {
        lappend reversed {*}[lrange $rows $i [expr {$i + 3}]]
    }
    fitted [blocks::fit_stage $reversed]
} -result {1.930000 -0.012000 0.970000 1.040000}

test fit-misfit {a residue 0.01 off the line leaves a misfit of 0.0028} -body {
    set rows [residues 2.0 0.0 1.0 1.0]
    lset rows 3 [expr {[lindex $rows 3] + 0.01}]
    format %.5f [dict get [blocks::fit_stage $rows] misfit]
} -result 0.00278

test fit-few {fewer than four settings fail} -body {
    blocks::fit_stage [lrange [residues 2.0 0.0 1.0 1.0] 0 11]
} -returnCodes error -match glob -result {*at least four*}

test fit-garbled {a residue that is no number fails} -body {
    set rows [residues 2.0 0.0 1.0 1.0]
    lset rows 7 0.2x
    blocks::fit_stage $rows
} -returnCodes error -match glob -result {*not a number*}

test fit-impossible {hi without lo fails} -body {
    set rows [residues 2.0 0.0 1.0 1.0]
    lset rows 5 0
    blocks::fit_stage $rows
} -returnCodes error -match glob -result {*cannot occur*}

test fit-undetermined {one decision alone does not determine the steps} -body {
    blocks::fit_stage {-0.5 1 0 -1.0 -0.2 1 0 -0.4 0.1 1 0 0.2 0.3 1 0 0.6}
} -returnCodes error -match glob -result {*do not determine*}

# ------------------------------------------------------------------------------
# transfer data
# ------------------------------------------------------------------------------
# transfer.data holds stage-4 residues of gain 1.9, offset 0.02, step_lo 0.95
# and step_hi 1.05 at vref = 0.5, with the planned decisions.

test transfer-read {residues are read at the read times and fitted} -body {
    set rows [blocks::read_transfer [file join $cases transfer.data] 4 0.5 1.2]
    fitted [blocks::fit_stage $rows]
} -result {1.900000 0.020000 0.950000 1.050000}

test transfer-decision {stage 4's rows take the decisions that it made} -body {
    lrange [blocks::read_transfer [file join $cases transfer_wrong_decision.data] 4 0.5 1.2] 12 14
} -result {0.45 1 0}

test transfer-planned {a forced stage's rows take the planned decisions} -body {
    lrange [blocks::read_transfer [file join $cases transfer_wrong_decision.data] 2 0.5 1.2] 12 14
} -result {0.45 1 1}

test transfer-forced {a forced stage does not check the comparators} -body {
    llength [blocks::read_transfer [file join $cases transfer_wrong_decision.data] 2 0.5 1.2]
} -result 24

test transfer-short {data that end before the last read time fail} -body {
    blocks::read_transfer [file join $cases transfer_short.data] 4 0.5 1.2
} -returnCodes error -match glob -result {*before the residue of setting 6*}

test transfer-garbled {a garbled line fails} -body {
    blocks::read_transfer [file join $cases transfer_garbled.data] 4 0.5 1.2
} -returnCodes error -match glob -result {*not a number*}

test transfer-missing {a missing data file fails} -body {
    blocks::read_transfer [file join $cases nothing.data] 4 0.5 1.2
} -returnCodes error -match glob -result {*missing*}

# ------------------------------------------------------------------------------
# threshold reading
# ------------------------------------------------------------------------------

set comparators [blocks::comparator_searches [dict create vref 0.5]]

test thresholds-read {thresholds are read by name} -body {
    set found [blocks::read_searches [slurp [file join $cases searches.log]] $comparators]
    list [dict get $found stage1_lo] [dict get $found stage2_hi] [dict size $found]
} -result {-0.1303 0.1389 8}

test thresholds-wrong {an undecided latch fails} -body {
    blocks::read_searches [slurp [file join $cases searches_wrong.log]] $comparators
} -returnCodes error -match glob -result {*1 decisions undecided*}

test thresholds-missing {a missing threshold fails} -body {
    blocks::read_searches [slurp [file join $cases searches_missing.log]] $comparators
} -returnCodes error -match glob -result {*no threshold for stage3_hi*}

test thresholds-edge {a threshold on its bracket edge fails} -body {
    blocks::read_searches [slurp [file join $cases searches_edge.log]] $comparators
} -returnCodes error -match glob -result {*stage2_hi*edge*}

test thresholds-garbled {a garbled threshold fails} -body {
    blocks::read_searches [slurp [file join $cases searches_garbled.log]] $comparators
} -returnCodes error -match glob -result {*stage4_lo is '-0.12a1'*}

test thresholds-summary {a log without the summary line fails} -body {
    blocks::read_searches [slurp [file join $cases log_clean.log]] $comparators
} -returnCodes error -match glob -result {*no summary line*}

# ------------------------------------------------------------------------------
# flash
# ------------------------------------------------------------------------------

proc flash_found {step} {
    set found [dict create flash_clear_0 -0.26 flash_clear_1 0.004 flash_clear_2 0.262]
    foreach d {0 1 2 3} {
        dict set found flash_d${d}_1 [expr {0.004 + ($d - 1.5) * $step + ($d == 2 ? 0.001 : 0.0)}]
    }
    return $found
}

test flash-known {thresholds in vref and a step of 0.125 vref} -body {
    set flash [blocks::flash_parameters [flash_found 0.0625] 0.5]
    list {*}[lmap value [dict get $flash thresholds] {format %.4f $value}] \
        [format %.4f [dict get $flash dither_step]]
} -result {-0.5200 0.0080 0.5240 0.1252}

test flash-sign {a higher d that lowers the thresholds gives a negative step} -body {
    format %.4f [dict get [blocks::flash_parameters [flash_found -0.0625] 0.5] dither_step]
} -result -0.1248

# ------------------------------------------------------------------------------
# noise integration
# ------------------------------------------------------------------------------
# One pole of 1 nV/sqrt(Hz) at 100 MHz holds pi/2 x 1e-18 x 1e8 V^2, and a
# flat density over the band its square times the bandwidth.

proc pole {fc} {
    set freqs {}
    set density {}
    for {set i 0} {$i <= 120} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 10.0)}]
        lappend freqs $f
        lappend density [expr {1e-9 / sqrt(1 + ($f / $fc) ** 2)}]
    }
    list $freqs $density
}

test noise-pole {a single pole integrates to pi/2 times its corner} -body {
    lassign [pole 1e8] freqs density
    near [blocks::integrate_noise $freqs $density] [expr {acos(-1) / 2 * 1e-18 * 1e8}] 2e-12
} -result 1

test noise-flat {a flat density integrates to its square times the band} -body {
    set freqs {}
    for {set i 0} {$i <= 70} {incr i} { lappend freqs [expr {1e4 * 10 ** ($i / 10.0)}] }
    set total [blocks::integrate_noise $freqs [lrepeat 71 2e-9]]
    near [expr {$total / (4e-18 * (1e11 - 1e4))}] 1.0 0.01
} -result 1

test noise-unsorted {frequencies that do not rise fail} -body {
    blocks::integrate_noise {1e4 1e6 1e5} {1e-9 1e-9 1e-9}
} -returnCodes error -match glob -result {*rising*}

test noise-garbled {a garbled noise file fails} -body {
    blocks::read_noise [file join $cases noise_garbled.data]
} -returnCodes error -match glob -result {*not a number*}

test noise-band {a noise file that does not span the band fails} -body {
    set path [file join $work band.data]
    set channel [open $path w]
    puts $channel " 1e5 1e-9\n 1e6 1e-9\n 1e11 1e-9"
    close $channel
    blocks::read_noise $path
} -returnCodes error -match glob -result {*not the integration band*}

test noise-missing {a missing noise file fails} -body {
    blocks::read_noise [file join $cases nothing.data]
} -returnCodes error -match glob -result {*missing*}

test noise-stage {sampled and amplified noise add, the latter through the gain} -body {
    format %.6f [blocks::stage_noise 9e-8 6.4e-7 2.0 0.5]
} -result 0.001000

test noise-gain {a gain that is not positive fails} -body {
    blocks::stage_noise 9e-8 1.6e-7 -2.0 0.5
} -returnCodes error -match glob -result {*not positive*}

# ------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------

proc parameters {} {
    set parameters [dict create corner tt]
    foreach stage {1 2 3 4 5 6} {
        dict set parameters stage$stage [dict create gain [expr {2.0 - 0.01 * $stage}] \
            step_lo 0.99 step_hi 1.01 offset -0.002 threshold_lo -0.26 threshold_hi 0.24 \
            noise [expr {0.0005 / $stage}]]
    }
    dict set parameters flash [dict create thresholds {-0.52 0.01 0.51} dither_step 0.125]
    return $parameters
}

test writer-lines {one line per stage and the flash, in the model's order} -body {
    set path [blocks::write_parameters [parameters] [file join $work parameters.txt]]
    set lines {}
    foreach line [split [slurp $path] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend lines [regexp -all -inline {\S+} $line]
    }
    list [llength $lines] [lindex $lines 0] [lindex $lines 6]
} -result {7 {stage 1 1.990000 0.990000 1.010000 -0.002000 -0.260000 0.240000 0.000500} {flash -0.520000 0.010000 0.510000 0.125000}}

test writer-comment {the comment names the corner and the noise estimate} -body {
    set text [slurp [blocks::write_parameters [parameters] [file join $work parameters.txt]]]
    list [regexp {corner tt} $text] [regexp {estimate\s+# from \.noise} $text]
} -result {1 1}

test writer-missing {a missing stage fails} -body {
    set parameters [parameters]
    dict unset parameters stage5
    blocks::write_parameters $parameters [file join $work parameters.txt]
} -returnCodes error -match glob -result {*stage 5 is missing*}

test writer-garbled {a value that is no number fails} -body {
    set parameters [parameters]
    dict set parameters stage3 noise nan
    blocks::write_parameters $parameters [file join $work parameters.txt]
} -returnCodes error -match glob -result {*stage 3 noise*}

test writer-flash {a flash without its step fails} -body {
    set parameters [parameters]
    dict set parameters flash dither_step ""
    blocks::write_parameters $parameters [file join $work parameters.txt]
} -returnCodes error -match glob -result {*flash*}

# ------------------------------------------------------------------------------
# clock
# ------------------------------------------------------------------------------

test clock-hold {the block runs' clock ignores a calling bench's hold} -body {
    set converter::hold 520e-9
    set text [blocks::clock_source]
    set held $converter::hold
    set converter::hold 0.0
    list [string match "pwl(0 0 4.75n *) r=4.75n" $text] $held
} -result {1 520e-9}

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

test log-clean {a clean log passes} -body {
    string length [blocks::check_log [file join $cases log_clean.log]]
} -match regexp -result {^[1-9][0-9]*$}

test log-error {a cut-short transient fails} -body {
    blocks::check_log [file join $cases log_error.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-no-time {a log without an analysis time fails} -body {
    blocks::check_log [file join $cases log_notime.log]
} -returnCodes error -match glob -result {*no analysis time*}

test log-missing {a missing log fails} -body {
    blocks::check_log [file join $cases nothing.log]
} -returnCodes error -match glob -result {*missing*}

test bias-missing {a bias node without a level fails} -body {
    blocks::read_bias "level vbp 0.78\nlevel vbpc 0.6\n"
} -returnCodes error -match glob -result {*no level for vbnc*}

test bias-garbled {a bias level that is no number fails} -body {
    set text ""
    foreach node [blocks::bias_nodes] { append text "level $node 0.5\n" }
    blocks::read_bias [string map {"level vrst 0.5" "level vrst 0.5q"} $text]
} -returnCodes error -match glob -result {*vrst is '0.5q'*}

test execute-error {an ngspice run that reports an error fails} -body {
    set deck [file join $work broken.sp]
    set channel [open $deck w]
    puts $channel "* a deck with an unknown subcircuit\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\nrusage time\n.endc\n.end"
    close $channel
    blocks::execute [list broken $deck]
} -returnCodes error -match glob -result {ngspice failed on broken*}

test execute-clean {a clean run returns its analysis time} -body {
    set deck [file join $work clean.sp]
    set channel [open $deck w]
    puts $channel "* a divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset num_threads=1\nop\nprint v(b)\nrusage time\n.endc\n.end"
    close $channel
    set result [blocks::execute [list clean $deck]]
    list [regexp {v\(b\) = 5\.0+e-01} [dict get $result clean text]] \
        [string is double -strict [dict get $result clean cpu]]
} -result {1 1}

cleanupTests
