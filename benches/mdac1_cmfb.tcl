# ------------------------------------------------------------------------------
# mdac1_cmfb.tcl  both rail starts of stage 1, side by side
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] blocks.tcl]

namespace eval cmfb {
    variable vcm 0.55
}

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
# The run's header and netlist, then mdac1_cmfb.sp with high_start set. The
# bench's own title line gives way to one that names the start.

proc cmfb::deck {template header netlist high} {
    set lines [split $template \n]
    set deck [list "* mdac1_cmfb, [expr {$high ? "high" : "low"}] start" \
        ".include $header" ".include $netlist"]
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s+high_start\s*=} $line]} {
            set line ".param high_start = $high"
            incr found
        }
        lappend deck $line
    }
    if {$found != 1} {
        error "mdac1_cmfb.sp sets high_start $found times, not once"
    }
    return [join $deck \n]
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

# Common mode at 1 us (V) and periods to settle within 20 mV, from one log
proc cmfb::read_start {text} {
    if {![regexp -line {^cm_1us_v = (\S+)\s*$} $text -> cm] || ![string is double -strict $cm]} {
        error "no common mode at 1 us in the log"
    }
    if {![regexp -line {^settle_periods = (\S+)\s*$} $text -> periods] || ![string is integer -strict $periods]} {
        error "no settling period count in the log"
    }
    return [dict create cm $cm periods $periods]
}

# The start whose common mode ends farther from vcm, and the slower settling
proc cmfb::worst {starts} {
    variable vcm
    if {[llength $starts] == 0} {
        error "no start to judge"
    }
    set error -1.0
    set periods 0
    foreach start $starts {
        set distance [expr {abs([dict get $start cm] - $vcm)}]
        if {$distance > $error} {
            set error $distance
            set final [dict get $start cm]
        }
        set periods [expr {max($periods, [dict get $start periods])}]
    }
    return [dict create cm_error_mv [expr {1000 * $error}] cm_settle_periods $periods \
        cm_final_mv [expr {1000 * $final}]]
}

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
# The two transients run as two ngspice processes at once, through the block
# runs' runner, so the bench takes the time of one start. Any error line, a
# missing analysis time or a figure missing from either log fails the bench.

proc cmfb::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set; the bench runs under signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set channel [open [file join $converter::root benches mdac1_cmfb.sp] r]
    set template [read $channel]
    close $channel

    set decks {}
    foreach high {1 0} {
        set deck [file join $dir start_$high.sp]
        set channel [open $deck w]
        puts $channel [deck $template $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $high]
        close $channel
        lappend decks $high $deck
    }
    set results [blocks::execute $decks]

    set starts {}
    foreach high {1 0} {
        if {[catch {read_start [dict get $results $high text]} start]} {
            error "mdac1_cmfb, start $high: $start; see [file join $dir start_$high.log]"
        }
        puts [format "start %d: cm at 1 us %.6f V, settled after %d periods" \
            $high [dict get $start cm] [dict get $start periods]]
        lappend starts $start
    }

    set figures [worst $starts]
    puts [format "cm_error_mv = %.5g" [dict get $figures cm_error_mv]]
    puts [format "cm_settle_periods = %d" [dict get $figures cm_settle_periods]]
    puts [format "cm_final_mv = %.5g" [dict get $figures cm_final_mv]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cmfb::main
}
