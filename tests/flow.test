# ------------------------------------------------------------------------------
# flow.test  known answers for the flow's report reading
# ------------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    file join $::cases $name
}

# ------------------------------------------------------------------------------
# slack
# ------------------------------------------------------------------------------

test slack-setup {worst setup slack of three path groups, the last one worst} -body {
    flow::read_slack [case slow.rpt] max
} -result 1.7610

test slack-hold {worst hold slack of three path groups, the middle one worst} -body {
    flow::read_slack [case slow.rpt] min
} -result 0.3509

test slack-violated {a negative slack keeps its sign} -body {
    list [flow::read_slack [case violated.rpt] max] [flow::read_slack [case violated.rpt] min]
} -result {-0.4215 -0.0312}

test slack-corners-setup {setup is worst at the slow corner, in either order} -body {
    list [flow::worst_slack [list [case slow.rpt] [case fast.rpt]] max] \
         [flow::worst_slack [list [case fast.rpt] [case slow.rpt]] max]
} -result {1.7610 1.7610}

test slack-corners-hold {hold is worst at the fast corner, in either order} -body {
    list [flow::worst_slack [list [case slow.rpt] [case fast.rpt]] min] \
         [flow::worst_slack [list [case fast.rpt] [case slow.rpt]] min]
} -result {0.1170 0.1170}

test slack-missing {a missing report fails} -body {
    flow::read_slack [case absent.rpt] max
} -returnCodes error -match glob -result {*missing*}

test slack-missing-corner {one missing corner fails the pair} -body {
    flow::worst_slack [list [case slow.rpt] [case absent.rpt]] max
} -returnCodes error -match glob -result {*missing*}

test slack-no-corners {no reports at all fail} -body {
    flow::worst_slack {} max
} -returnCodes error -match glob -result {*no reports*}

test slack-no-paths {a report without paths fails} -body {
    flow::read_slack [case no_paths.rpt] max
} -returnCodes error -match glob -result {*no max paths*}

test slack-no-hold {a report with setup paths alone has no hold slack} -body {
    flow::read_slack [case setup_only.rpt] min
} -returnCodes error -match glob -result {*no min paths*}

test slack-garbled {a slack that is no number fails} -body {
    flow::read_slack [case garbled_value.rpt] min
} -returnCodes error -match glob -result {*not a number*}

test slack-status {a negative slack marked MET fails} -body {
    flow::read_slack [case wrong_status.rpt] min
} -returnCodes error -match glob -result {*disagrees with MET*}

test slack-cut-off {a report that ends inside a path fails} -body {
    flow::read_slack [case cut_off.rpt] min
} -returnCodes error -match glob -result {*has no slack*}

test slack-type {a path type other than max or min fails} -body {
    flow::read_slack [case slow.rpt] setup
} -returnCodes error -match glob -result {*neither max nor min*}

# ------------------------------------------------------------------------------
# routing violations
# ------------------------------------------------------------------------------

test drc-three {three violations, counted as the last iteration counts them} -body {
    flow::read_drc_count [case route_drc_three.rpt] [case route_three.log]
} -result 3

test drc-clean {an empty report with a final count of 0} -body {
    flow::read_drc_count [case route_drc_clean.rpt] [case route_clean.log]
} -result 0

test drc-disagree {a report that disagrees with the log fails} -body {
    flow::read_drc_count [case route_drc_three.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {*holds 3 violations*counts 0*}

test drc-empty-unfinished {an empty report from a router that never counted fails} -body {
    flow::read_drc_count [case route_drc_clean.rpt] [case route_no_count.log]
} -returnCodes error -match glob -result {*no count of violations*}

test drc-missing {a missing report fails} -body {
    flow::read_drc_count [case absent.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {*missing*}

test drc-garbled {an unread line fails} -body {
    flow::read_drc_count [case route_drc_garbled.rpt] [case route_three.log]
} -returnCodes error -match glob -result {*unread line*violation count*}

# ------------------------------------------------------------------------------
# antenna violations
# ------------------------------------------------------------------------------

test antenna-two {violating nets are counted, not pins} -body {
    flow::read_antenna_count [case antenna_two.log]
} -result 2

test antenna-clean {no violations} -body {
    flow::read_antenna_count [case antenna_clean.log]
} -result 0

test antenna-no-count {a log without the count fails} -body {
    flow::read_antenna_count [case antenna_no_count.log]
} -returnCodes error -match glob -result {*0 antenna counts*}

test antenna-garbled {a count that is no integer fails} -body {
    flow::read_antenna_count [case antenna_garbled.log]
} -returnCodes error -match glob -result {*unread antenna count*}

test antenna-missing {a missing log fails} -body {
    flow::read_antenna_count [case absent.log]
} -returnCodes error -match glob -result {*missing*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
