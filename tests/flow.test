# =============================================================================
# flow.test -- report reading of the decoder flow bench
# =============================================================================

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] flow gilt_decoder.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} { return [file join $::cases $name] }

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

test slack-known {setup from the max paths, hold from the min paths, later sections unread} -body {
    set figures [flow::figures [case flow_finish.rpt] [case flow_drc_clean.rpt] [case flow_route_clean.log]]
    list [dict get $figures setup_slack_ns] [dict get $figures setup_corner] \
        [dict get $figures hold_slack_ns] [dict get $figures hold_corner]
} -result {0.99 slow 0.11 fast}

test slack-negative {violated slack stays negative} -body {
    set figures [flow::figures [case flow_finish_negative.rpt] [case flow_drc_clean.rpt] [case flow_route_clean.log]]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {-0.37 -0.05}

test slack-worse-first {setup: slow corner worse and listed first} -body {
    flow::worst_slack [flow::read_text [case flow_finish_corners.rpt]] "report_checks -path_delay max"
} -result {slow 0.42}

test slack-worse-second {hold: fast corner worse and listed second} -body {
    flow::worst_slack [flow::read_text [case flow_finish_corners.rpt]] "report_checks -path_delay min"
} -result {fast 0.08}

test slack-missing-section {a report without hold paths fails} -body {
    flow::figures [case flow_finish_no_hold.rpt] [case flow_drc_clean.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*path_delay min*missing*}

test slack-garbled {a garbled slack fails} -body {
    flow::figures [case flow_finish_garbled.rpt] [case flow_drc_clean.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*unparsed slack line 'O.99   slack (MET)'*}

test slack-sign {a negative slack marked MET fails} -body {
    flow::figures [case flow_finish_sign.rpt] [case flow_drc_clean.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*slack -0.37 is marked MET*}

test slack-one-corner {paths that name no corner fail} -body {
    flow::figures [case flow_finish_one_corner.rpt] [case flow_drc_clean.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*names no corner*}

test slack-no-paths {a section without paths fails} -body {
    flow::path_slacks "No paths found."
} -returnCodes error -result {no timing path}

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

test route-clean {an empty report after a clean last pass gives 0} -body {
    flow::route_violations [flow::read_text [case flow_drc_clean.rpt]] [flow::read_text [case flow_route_clean.log]]
} -result 0

test route-three {three listed violations, the last pass agreeing} -body {
    flow::route_violations [flow::read_text [case flow_drc_three.rpt]] [flow::read_text [case flow_route_three.log]]
} -result 3

test route-disagree {a report that the log contradicts fails} -body {
    flow::route_violations [flow::read_text [case flow_drc_three.rpt]] [flow::read_text [case flow_route_clean.log]]
} -returnCodes error -match glob -result {*lists 3 violations, its log ends with 0*}

test route-garbled {a cut violation entry fails} -body {
    flow::route_violations [flow::read_text [case flow_drc_garbled.rpt]] [flow::read_text [case flow_route_three.log]]
} -returnCodes error -match glob -result {*unparsed line*}

test route-no-count {a route log without a count fails} -body {
    flow::route_violations "" [flow::read_text [case flow_route_cut.log]]
} -returnCodes error -result {the route log gives no violation count}

test route-missing {a missing router report fails} -body {
    flow::figures [case flow_finish.rpt] [case flow_drc_absent.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*flow_drc_absent.rpt is missing}

cleanupTests
