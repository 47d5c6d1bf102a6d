# How benches/ctrl_bench.tcl reads its figure, exit status and compile errors, with stub tools
source [file join [file dirname [file normalize [info script]]] stub.tcl]
namespace import tcltest::*

test clean_run {a clean run echoes its figure} -body {
    run_bench ctrl_bench.tcl "checks passed\nfailures = 0\nchecks = 812\n"
} -result {0 {failures = 0}}

test failures_echoed {failures are passed on as the figure} -body {
    run_bench ctrl_bench.tcl "FAIL at 1.000 us: x\nfailures = 17\nchecks = 812\n"
} -result {0 {failures = 17}}

test last_line_counts {the last failures line is the figure} -body {
    run_bench ctrl_bench.tcl "failures = 0\nfailures = 4\nchecks = 9\n"
} -result {0 {failures = 4}}

test missing_line {no failures line fails the bench} -body {
    lindex [run_bench ctrl_bench.tcl "checks = 812\n"] 0
} -result 1

test empty_output {empty output fails the bench} -body {
    lindex [run_bench ctrl_bench.tcl ""] 0
} -result 1

test garbled_figure {a garbled figure fails the bench} -body {
    lindex [run_bench ctrl_bench.tcl "failures = 0x1\nchecks = 812\n"] 0
} -result 1

test truncated_figure {a figure with no number fails the bench} -body {
    lindex [run_bench ctrl_bench.tcl "failures =\nchecks = 812\n"] 0
} -result 1

test no_checks {a bench that checked nothing fails} -body {
    lindex [run_bench ctrl_bench.tcl "failures = 0\nchecks = 0\n"] 0
} -result 1

test simulator_error {a simulator exit status fails the bench} -body {
    lindex [run_bench ctrl_bench.tcl "failures = 0\nchecks = 812\n" 1] 0
} -result 1

test compile_error {a compile error fails the bench} -body {
    lindex [run_bench ctrl_bench.tcl "failures = 0\nchecks = 812\n" 0 2] 0
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
