# Flow report tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_report.tcl]
namespace import ::salta::flow::*

proc case {name} {
    return [file join $::root tests cases $name]
}

# slack
test slack-known {the slow setup report gives its worst path} -body {
    worst_slack [list [case flow_setup_slow.rpt]]
} -result 9.0863

test slack-setup-orders {the worse setup corner wins in either order} -body {
    list [worst_slack [list [case flow_setup_slow.rpt] [case flow_setup_fast.rpt]]] \
         [worst_slack [list [case flow_setup_fast.rpt] [case flow_setup_slow.rpt]]]
} -result {9.0863 9.0863}

test slack-hold-orders {the worse hold corner wins in either order} -body {
    list [worst_slack [list [case flow_hold_slow.rpt] [case flow_hold_fast.rpt]]] \
         [worst_slack [list [case flow_hold_fast.rpt] [case flow_hold_slow.rpt]]]
} -result {0.1133 0.1133}

test slack-violated {a violated corner wins in either order} -body {
    list [worst_slack [list [case flow_hold_violated.rpt] [case flow_hold_slow.rpt]]] \
         [worst_slack [list [case flow_hold_slow.rpt] [case flow_hold_violated.rpt]]]
} -result {-0.0866 -0.0866}

test slack-missing {a missing corner report fails} -body {
    worst_slack [list [case flow_hold_slow.rpt] [case flow_hold_none.rpt]]
} -returnCodes error -match glob -result {*no report*}

test slack-no-paths {a report with no timed path fails} -body {
    worst_slack [list [case flow_no_paths.rpt]]
} -returnCodes error -match glob -result {*no slack line*}

test slack-truncated {a report cut before its slack fails} -body {
    worst_slack [list [case flow_hold_slow.rpt] [case flow_hold_truncated.rpt]]
} -returnCodes error -match glob -result {*no slack line*}

test slack-garbled {a slack that is not a number fails} -body {
    worst_slack [list [case flow_hold_bad_slack.rpt]]
} -returnCodes error -match glob -result {*not a number*}

test slack-none-given {no report at all fails} -body {
    worst_slack {}
} -returnCodes error -match glob -result {*no timing report*}

# route violations
test route-known {the router's first pass leaves 25 violations} -body {
    route_violations [case flow_drc_iter0.rpt] [case flow_route_iter0.log]
} -result 25

test route-clean {an empty report counts as clean when the log agrees} -body {
    route_violations [case flow_drc_clean.rpt] [case flow_route_clean.log]
} -result 0

test route-empty-disagrees {an empty report with violations in the log fails} -body {
    route_violations [case flow_drc_clean.rpt] [case flow_route_iter0.log]
} -returnCodes error -match glob -result {*lists 0 violations*counts 25*}

test route-cut {a report cut short fails against the log} -body {
    route_violations [case flow_drc_cut.rpt] [case flow_route_iter0.log]
} -returnCodes error -match glob -result {*lists 10 violations*counts 25*}

test route-garbled {a report in another format fails} -body {
    route_violations [case flow_drc_garbled.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*not a detailed router DRC report*}

test route-missing-report {a missing DRC report fails} -body {
    route_violations [case flow_drc_none.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*no report*}

test route-missing-log {a missing router log fails} -body {
    route_violations [case flow_drc_clean.rpt] [case flow_route_none.log]
} -returnCodes error -match glob -result {*no report*}

test route-log-without-count {a log without the router's count fails} -body {
    route_violations [case flow_drc_clean.rpt] [case flow_no_paths.rpt]
} -returnCodes error -match glob -result {*no violation count*}

cleanupTests
