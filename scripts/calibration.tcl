# ------------------------------------------------------------------------------
# calibration.tcl  back-end codes and coefficients from decisions
# ------------------------------------------------------------------------------

namespace eval calibration {
    namespace export crossings level tail coefficients against
}

# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------
# Times at which a sampled waveform crosses a level, interpolated, for rising
# or falling crossings.

proc calibration::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "crossings: direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings: needs two lists of equal length, at least two points"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v >= $level}]
        set down [expr {$v0 > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

# Logic level of a node at time t, as the logic's input bridge takes it at
# half the supply. A node within a tenth of the supply of that level is a
# decision that is not ready, and fails.

proc calibration::level {times values t supply name} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "$name is read at $t s, outside the data"
    }
    set v [measure::value_at $times $values $t]
    if {abs($v - 0.5 * $supply) < 0.1 * $supply} {
        error "$name is [format %.3f $v] V at $t s, between logic levels"
    }
    expr {$v > 0.5 * $supply}
}

# Count of decisions that disagree with their comparator's input. Each entry
# is an input, a threshold, a margin and the decision (1 above threshold);
# inputs within the margin of their threshold are not judged.

proc calibration::against {entries} {
    set count 0
    foreach entry $entries {
        if {[llength $entry] != 4} {
            error "against: entry '$entry' is not input, threshold, margin and decision"
        }
        lassign $entry input threshold margin decision
        foreach value [list $input $threshold $margin] {
            if {![string is double -strict $value]} {
                error "against: '$value' is not a number"
            }
        }
        if {$decision ni {0 1}} {
            error "against: decision '$decision' is not 0 or 1"
        }
        if {($decision && $input < $threshold - $margin) || (!$decision && $input > $threshold + $margin)} {
            incr count
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# codes
# ------------------------------------------------------------------------------
# Code that stages 4 to 6 and the flash give behind stage 3, in quarter LSB,
# from the low and high decisions of each stage and the three flash bits.

proc calibration::tail {decisions} {
    if {[llength $decisions] != 9} {
        error "tail: needs 9 decisions (lo and hi of stages 4 to 6, flash 0 to 2), got [llength $decisions]"
    }
    foreach bit $decisions {
        if {$bit ni {0 1}} {
            error "tail: decision '$bit' is not 0 or 1"
        }
    }
    lassign $decisions lo4 hi4 lo5 hi5 lo6 hi6 q0 q1 q2
    expr {($lo4 + $hi4) * 32 + ($lo5 + $hi5) * 16 + ($lo6 + $hi6) * 8 + ($q0 + $q1 + $q2) * 4}
}

# Coefficients of a stage from its 16 back-end codes in the order Z, A, B, C,
# four each, with the arithmetic of the calibration logic: weights in quarter
# LSB clipped to 0..1023, offset clipped to -1024..1023.

proc calibration::coefficients {codes stage} {
    if {[llength $codes] != 16} {
        error "coefficients: needs 16 codes, got [llength $codes]"
    }
    if {$stage ni {1 2 3}} {
        error "coefficients: stage must be 1, 2 or 3, not '$stage'"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0} {
            error "coefficients: code '$code' is not a non-negative integer"
        }
    }
    set sums {}
    foreach first {0 4 8 12} {
        lappend sums [tcl::mathop::+ {*}[lrange $codes $first [expr {$first + 3}]]]
    }
    lassign $sums sum_z sum_a sum_b sum_c
    set high [expr {($sum_b - $sum_a + 2) >> 2}]
    set low  [expr {($sum_b - $sum_c + 2) >> 2}]
    set offset [expr {(($sum_z + 2) >> 2) - (4 << (7 - $stage)) + 2}]
    dict create sum_z $sum_z sum_a $sum_a sum_b $sum_b sum_c $sum_c \
        weight_hi [expr {min(max($high, 0), 1023)}] \
        weight_lo [expr {min(max($low, 0), 1023)}] \
        offset [expr {min(max($offset, -1024), 1023)}]
}
