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

# ------------------------------------------------------------------------------
# conversions read from waveforms
# ------------------------------------------------------------------------------
# Square waveforms on a 0.5 ns grid: lclk and p1e high from 1 to 25 ns of each
# period, p2e from 26 to 49.5 ns. Odd decisions change 26 ns into a period and
# even ones 1.5 ns in, as their latches do. The controls follow the bench's own
# sequence, and stage 3 to 6 residues are flat.

proc square {from to} {
    set values {}
    foreach t $::grid {
        set offset [expr {fmod($t - 5e-9, 50e-9)}]
        lappend values [expr {$offset >= $from && $offset < $to ? 1.2 : 0.0}]
    }
    return $values
}

# A decision that takes value(n) from the given offset of period n on
proc decision {offset script} {
    set values {}
    foreach t $::grid {
        set n [expr {int(floor(($t - 5e-9 - $offset) / 50e-9))}]
        lappend values [expr {[apply [list n $script] $n] ? 1.2 : 0.0}]
    }
    return $values
}

proc waveforms {} {
    set ::grid {}
    for {set i 0} {$i < 2600} {incr i} { lappend ::grid [expr {$i * 0.5e-9}] }
    set data [dict create time $::grid lclk [square 1e-9 25e-9] \
        xadc.p1e [square 1e-9 24.5e-9] xadc.p2e [square 26e-9 49.5e-9]]
    for {set line 0} {$line < 9} {incr line} {
        set levels [stage3::levels $line 26]
        dict set data ctl[expr {12 + $line}] [decision 0.5e-9 "expr {\[lindex {$levels} \$n\] == 1}"]
    }
    # stage 4 and 6 at 0, stage 5 at 0, flash q0 set, q1 set in even periods
    foreach {name offset script} {
        dec6 1.5e-9 {expr 1}   dec7 1.5e-9 {expr 0}
        dec8 26e-9  {expr 1}   dec9 26e-9  {expr 0}
        dec10 1.5e-9 {expr 1}  dec11 1.5e-9 {expr 0}
        dec12 26e-9 {expr 1}   dec13 26e-9 {expr {$n % 2 == 0}}   dec14 26e-9 {expr 0}
    } {
        dict set data $name [decision $offset $script]
    }
    foreach node {xadc.r3p xadc.r3n xadc.r4p xadc.r4n xadc.r5p xadc.r5n xadc.r6p xadc.r6n} {
        dict set data $node [lrepeat 2600 0.55]
    }
    return $data
}

set options [dict create vddc 1.2 vref 0.5]
set data [waveforms]

test conversions-codes {the flash bit of period first + j + 2 reaches conversion j} -body {
    lmap row [stage3::conversions $options $data 6] {dict get $row code}
} -result {64 60 64 60 64 60 64 60 64 60 64 60 64 60 64 60}

test conversions-dither {the dither is read in the flash's period, (j + 2) mod 4} -body {
    lmap row [lrange [stage3::conversions $options $data 6] 0 4] {dict get $row dither}
} -result {2 3 0 1 2}

test conversions-shifted {a sequence placed one period late fails on its controls} -body {
    stage3::conversions $options $data 5
} -returnCodes error -match glob -result {*stage-3 controls are*}

test conversions-undecided {a decision between logic levels at its edge fails} -body {
    set broken $data
    set values [dict get $broken dec13]
    set edge [expr {int((5e-9 + 9 * 50e-9 + 0.75e-9) / 0.5e-9)}]
    lset values $edge 0.6
    lset values [expr {$edge + 1}] 0.6
    dict set broken dec13 $values
    stage3::conversions $options $broken 6
} -returnCodes error -match glob -result {*dec13 is 0.600 V*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
