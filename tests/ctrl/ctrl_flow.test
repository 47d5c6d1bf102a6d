# Tests of the report readers in benches/ctrl_flow.tcl
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches ctrl_flow.tcl]

# fail exits the bench; here it raises an error instead
proc fail {message} {
    error $message
}

set corners {slow fast}

test slack_known_answer {each corner's slack is read as printed} -body {
    set slack [corner_slack "slow setup 1.8391 hold 0.3459\nfast setup 2.9982 hold 0.1128\n" $corners]
    list [dict get $slack slow setup] [dict get $slack slow hold] \
        [dict get $slack fast setup] [dict get $slack fast hold]
} -result {1.8391 0.3459 2.9982 0.1128}

test worst_setup_first {the worse setup slack wins when slow comes first} -body {
    set slack [corner_slack "slow setup -0.25 hold 0.30\nfast setup 2.50 hold 0.10\n" $corners]
    worst $slack $corners setup
} -result -0.25

test worst_setup_last {the worse setup slack wins when fast holds it} -body {
    set slack [corner_slack "slow setup 2.50 hold 0.10\nfast setup -0.25 hold 0.30\n" $corners]
    worst $slack $corners setup
} -result -0.25

test worst_hold_both_orders {the worse hold slack wins in either order} -body {
    set first [corner_slack "slow setup 1 hold -0.02\nfast setup 2 hold 0.40\n" $corners]
    set second [corner_slack "slow setup 1 hold 0.40\nfast setup 2 hold -0.02\n" $corners]
    list [worst $first $corners hold] [worst $second $corners hold]
} -result {-0.02 -0.02}

test slack_exponent {a slack in exponent form is read} -body {
    set slack [corner_slack "slow setup 1.5e-01 hold 2e-2\nfast setup 3 hold 4\n" $corners]
    list [format %.4f [worst $slack $corners setup]] [format %.4f [worst $slack $corners hold]]
} -result {0.1500 0.0200}

test slack_missing_corner {a report without the fast corner fails} -body {
    corner_slack "slow setup 1.8 hold 0.3\n" $corners
} -returnCodes error -result {no slack for corner fast in the flow's report}

test slack_garbled {a garbled figure fails} -body {
    corner_slack "slow setup 1.8 hold 0.3\nfast setup INF hold 0.1\n" $corners
} -returnCodes error -result {no slack for corner fast in the flow's report}

test slack_empty {an empty report fails} -body {
    corner_slack "" $corners
} -returnCodes error -match glob -result {no slack for corner *}

test drc_clean {an empty DRC report counts no violation} -body {
    route_violations ""
} -result 0

test drc_count {each violation entry is counted} -body {
    route_violations "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\nviolation type: Metal2.b\n\tsrcs: net3\n"
} -result 2

test router_log_last {the router's last count is taken} -body {
    logged_violations "\[INFO DRT-0199\]   Number of violations = 702.\n\[INFO DRT-0199\]   Number of violations = 3.\n"
} -result 3

test router_log_missing {a log without a count fails} -body {
    logged_violations "Completing 100% with 0 violations.\n"
} -returnCodes error -result {no violation count in the detailed router's log}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
