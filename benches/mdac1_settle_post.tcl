# ------------------------------------------------------------------------------
# mdac1_settle_post.tcl  settling error and stage gain from mdac1_settle
# ------------------------------------------------------------------------------

source [file join [pwd] scripts measure.tcl]

namespace eval settle {
    variable settle_time 22e-9
    variable late_time   70e-9
    variable final_lead  3e-9
    variable least_phase 60e-9
    variable long_phase  300e-9
    variable cases       4
}

# ------------------------------------------------------------------------------
# amplify phases
# ------------------------------------------------------------------------------
# Rising and falling crossings of the feedback-switch gate at half its swing.
# Returns a list of {rise fall} pairs; a phase still open at the end is dropped.

proc settle::crossings {times gate} {
    set top [tcl::mathfunc::max {*}$gate]
    set bottom [tcl::mathfunc::min {*}$gate]
    if {$top - $bottom < 0.5} {
        error "feedback-switch gate never switches (swing [format %.3f [expr {$top - $bottom}]] V)"
    }
    set half [expr {($top + $bottom) / 2.0}]

    set phases {}
    set rise ""
    set t0 [lindex $times 0]
    set v0 [lindex $gate 0]
    foreach t [lrange $times 1 end] v [lrange $gate 1 end] {
        if {($v0 < $half) != ($v < $half)} {
            set crossing [expr {$t0 + ($half - $v0) * ($t - $t0) / ($v - $v0)}]
            if {$v >= $half} {
                set rise $crossing
            } elseif {$rise ne ""} {
                lappend phases [list $rise $crossing]
                set rise ""
            }
        }
        set t0 $t
        set v0 $v
    }
    return $phases
}

# ------------------------------------------------------------------------------
# gain fit
# ------------------------------------------------------------------------------
# Least squares of residue = gain * input - step * decision, decision -1, 0 or
# +1. Returns {gain step}.

proc settle::fit {inputs decisions residues} {
    set sxx 0.0; set sxd 0.0; set sdd 0.0; set sxr 0.0; set sdr 0.0
    foreach x $inputs d $decisions r $residues {
        set sxx [expr {$sxx + $x * $x}]
        set sxd [expr {$sxd + $x * $d}]
        set sdd [expr {$sdd + $d * $d}]
        set sxr [expr {$sxr + $x * $r}]
        set sdr [expr {$sdr + $d * $r}]
    }
    set det [expr {$sxx * $sdd - $sxd * $sxd}]
    if {abs($det) < 1e-9 * ($sxx * $sdd + 1e-30)} {
        error "gain fit: inputs and decisions do not separate gain from DAC step"
    }
    set gain [expr {($sxr * $sdd - $sdr * $sxd) / $det}]
    set step [expr {-($sdr * $sxx - $sxr * $sxd) / $det}]
    return [list $gain $step]
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
# The residue is read 22 ns after the gate rises, and its final value 3 ns
# before the gate falls, which is ahead of the clock edge. Within the last
# 1.5 ns the next stage's top-plate switches open and kick the output, after
# that stage has frozen its charge. Full-scale inputs must have been decided
# the right way, or the bench is void.
# The longest phase must last 300 ns. Its error 70 ns in, where the other
# phases are already read as final, shows any tail slower than those phases,
# such as a booster doublet.

proc settle::figures {path} {
    variable settle_time
    variable late_time
    variable final_lead
    variable least_phase
    variable long_phase
    variable cases

    lassign [measure::read_columns $path {0 1 3 5 7 9}] times gate residue input low high
    set logic [expr {([tcl::mathfunc::max {*}$gate] + [tcl::mathfunc::min {*}$gate]) / 2.0}]

    set worst 0.0
    set inputs {}; set decisions {}; set finals {}
    set stretched 0
    set longest 0.0
    foreach phase [crossings $times $gate] {
        lassign $phase rise fall
        if {$fall - $rise < $least_phase} { continue }
        incr stretched

        set early [measure::value_at $times $residue [expr {$rise + $settle_time}]]
        set late [expr {$fall - $final_lead}]
        set final [measure::value_at $times $residue $late]
        set error [measure::settle_error $early $final]
        if {$error > $worst} { set worst $error }

        if {$fall - $rise > $longest} {
            set longest [expr {$fall - $rise}]
            set middle [measure::value_at $times $residue [expr {$rise + $late_time}]]
            set long_early $error
            set long_late [measure::settle_error $middle $final]
        }

        set x [measure::value_at $times $input $rise]
        set d [expr {([measure::value_at $times $low $late] > $logic)
                     + ([measure::value_at $times $high $late] > $logic) - 1}]
        if {abs($x) > 0.3 && $d != ($x > 0 ? 1 : -1)} {
            error "input [format %+.3f $x] V was decided as $d"
        }
        lappend inputs $x
        lappend decisions $d
        lappend finals $final
    }
    if {$stretched != $cases} {
        error "$path holds $stretched stretched amplify phases, expected $cases"
    }
    if {$longest < $long_phase} {
        error "$path has no amplify phase of [format %.0f [expr {$long_phase * 1e9}]] ns for the final value"
    }

    lassign [fit $inputs $decisions $finals] gain step
    return [list $worst $gain $step $long_early $long_late]
}

# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "mdac1_settle_post: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    lassign [settle::figures [file join $env(SIGNOFF_DIR) settle.txt]] worst gain step long_early long_late
} message]} {
    puts stderr "mdac1_settle_post: $message"
    exit 1
}

puts [format "settle_error_pct = %.5f" $worst]
puts [format "stage_gain = %.5f" $gain]
puts [format "dac_step_mv = %.2f" [expr {1000.0 * $step}]]
puts [format "long_phase_error_22ns_pct = %.5f" $long_early]
puts [format "long_phase_error_70ns_pct = %.5f" $long_late]
