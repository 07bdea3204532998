# ------------------------------------------------------------------------------
# flow.tcl  OpenROAD flow of the converter logic, violations and slack
# ------------------------------------------------------------------------------

namespace eval flow {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable config [file join $root flow config.mk]
    variable sdc    [file join $root flow bripipe_logic.sdc]
    variable work   [file join $root build flow]
    variable corners {slow fast}
}

# ------------------------------------------------------------------------------
# report reading
# ------------------------------------------------------------------------------

proc flow::read_lines {path} {
    if {![file isfile $path]} {
        error "flow: report $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Worst slack of the paths of one type (max for setup, min for hold) in an
# OpenSTA report_checks report. Every path must end in a slack line whose sign
# agrees with its MET or VIOLATED.
proc flow::read_slack {path type} {
    if {$type ni {max min}} {
        error "flow: path type $type is neither max nor min"
    }
    set current ""
    set slacks {}
    foreach line [read_lines $path] {
        if {[regexp {^Path Type:\s*(\S+)\s*$} $line -> kind]} {
            if {$current ne ""} {
                error "flow: a $current path in $path has no slack"
            }
            set current $kind
            continue
        }
        if {[string first slack $line] < 0} {
            continue
        }
        if {$current eq ""} {
            error "flow: slack outside a path in $path: [string trim $line]"
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value status]} {
            error "flow: unread slack line in $path: [string trim $line]"
        }
        if {![string is double -strict $value]} {
            error "flow: slack $value in $path is not a number"
        }
        if {($status eq "MET" && $value < 0) || ($status eq "VIOLATED" && $value > 0)} {
            error "flow: slack $value in $path disagrees with $status"
        }
        if {$current eq $type} {
            lappend slacks $value
        }
        set current ""
    }
    if {$current ne ""} {
        error "flow: the last path in $path has no slack"
    }
    if {[llength $slacks] == 0} {
        error "flow: no $type paths in $path"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# worst of the corners' reports
proc flow::worst_slack {paths type} {
    if {[llength $paths] == 0} {
        error "flow: no reports to read"
    }
    set slacks {}
    foreach path $paths {
        lappend slacks [read_slack $path $type]
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Violations in the detailed router's DRC report. The router leaves the report
# empty when it finds none, so the count must agree with the last count in its
# log.
proc flow::read_drc_count {report log} {
    set count 0
    set entry 0
    foreach line [read_lines $report] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type:\s*\S} $line]} {
            incr count
            set entry 1
        } elseif {!$entry || ![regexp {^(srcs:|bbox =)} $line]} {
            error "flow: unread line in $report: $line"
        }
    }

    set logged ""
    foreach line [read_lines $log] {
        regexp {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.} $line -> logged
    }
    if {$logged eq ""} {
        error "flow: $log gives no count of violations"
    }
    if {![string is integer -strict $logged]} {
        error "flow: violation count $logged in $log is not an integer"
    }
    if {$logged != $count} {
        error "flow: $report holds $count violations, $log counts $logged"
    }
    return $count
}

# nets that break an antenna rule, from check_antennas' log
proc flow::read_antenna_count {log} {
    set counts {}
    foreach line [read_lines $log] {
        if {[regexp {\[INFO ANT-0002\]} $line]} {
            if {![regexp {\[INFO ANT-0002\] Found (\S+) net violations\.} $line -> count]
                || ![string is integer -strict $count]} {
                error "flow: unread antenna count in $log: [string trim $line]"
            }
            lappend counts $count
        }
    }
    if {[llength $counts] != 1} {
        error "flow: $log holds [llength $counts] antenna counts, not one"
    }
    return [lindex $counts 0]
}

# ------------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------------

# values of the flow's own make variables, one NAME: VALUE line each
proc flow::make_variables {names} {
    variable config
    set targets {}
    foreach name $names {
        lappend targets print-$name
    }
    set output [exec make -s -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config {*}$targets 2>@1]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value] && $name in $names} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "flow: the flow gives no $name"
        }
    }
    return $values
}

# The run starts from an empty folder, so that no result of an earlier run
# can stand in for a step that failed.
proc flow::run_flow {} {
    variable config
    variable work
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    cd $work
    if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] \
                    DESIGN_CONFIG=$config finish >& $log}]} {
        error "flow: the flow failed, see $log"
    }
    return $log
}

# one openroad session on the final layout
proc flow::session {name body} {
    variable work
    set folder [file join $work check]
    file mkdir $folder
    set script [file join $folder $name.tcl]
    set log [file join $folder $name.log]
    set channel [open $script w]
    puts $channel $body
    puts $channel "puts \"flow: $name done\""
    close $channel
    if {[catch {exec openroad -no_init -no_splash -exit -threads 2 $script >& $log}]} {
        error "flow: openroad stopped in $name, see $log"
    }
    if {[lsearch -exact [read_lines $log] "flow: $name done"] < 0} {
        error "flow: $name did not finish, see $log"
    }
    return $log
}

# Each corner is timed in a session of its own with only its Liberty loaded,
# on the flow's extracted parasitics. The 5 % derate is set again after the
# SDC, so that the figures carry it whatever the SDC holds.
proc flow::time_corner {corner libraries results} {
    variable sdc
    variable work
    set report [file join $work check $corner.rpt]
    set body {}
    foreach library $libraries {
        lappend body [list read_liberty $library]
    }
    lappend body \
        [list read_db [file join $results 6_final.odb]] \
        [list read_sdc $sdc] \
        {set_propagated_clock [all_clocks]} \
        {set_timing_derate -early 0.95} \
        {set_timing_derate -late 1.05} \
        [list read_spef [file join $results 6_final.spef]] \
        [list report_checks -path_delay min_max -format full_clock_expanded -digits 4 > $report]
    session $corner [join $body \n]
    return $report
}

proc flow::antenna_check {results} {
    variable work
    set body [join [list \
        [list read_db [file join $results 6_final.odb]] \
        [list check_antennas -report_file [file join $work check antenna.rpt]]] \n]
    return [session antenna $body]
}

proc flow::main {} {
    variable corners
    variable work
    if {![info exists ::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME is not set"
    }

    # Yosys's abc can hang with a long TMPDIR
    set ::env(TMPDIR) /tmp
    set start [clock seconds]

    set names {WORK_HOME RESULTS_DIR REPORTS_DIR LOG_DIR}
    foreach corner $corners {
        lappend names [string toupper $corner]_LIB_FILES
    }
    set variables [make_variables $names]
    if {[file normalize [dict get $variables WORK_HOME]] ne $work} {
        error "flow: the flow works in [dict get $variables WORK_HOME], not in $work"
    }
    run_flow
    set results [dict get $variables RESULTS_DIR]

    set reports {}
    foreach corner $corners {
        lappend reports [time_corner $corner \
            [dict get $variables [string toupper $corner]_LIB_FILES] $results]
    }
    set antenna_log [antenna_check $results]

    set drc [read_drc_count \
        [file join [dict get $variables REPORTS_DIR] 5_route_drc.rpt] \
        [file join [dict get $variables LOG_DIR] 5_2_route.log]]
    set antennas [read_antenna_count $antenna_log]
    set setup [worst_slack $reports max]
    set hold  [worst_slack $reports min]

    set minutes [expr {([clock seconds] - $start) / 60.0}]
    puts stderr [format "flow: %.1f minutes, %d routing and %d antenna violations" \
        $minutes $drc $antennas]
    puts "violations = [expr {$drc + $antennas}]"
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
}

# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr $message
        exit 1
    }
}
