# How benches/ctrl_reset.tcl reads its figure, exit status and compile errors, with stub tools
source [file join [file dirname [file normalize [info script]]] stub.tcl]
namespace import tcltest::*

test clean_run {a clean run echoes its figure} -body {
    run_bench ctrl_reset.tcl "samples = 4000\nunknown_outputs = 0\n"
} -result {0 {unknown_outputs = 0}}

test unknowns_echoed {unknown outputs are passed on as the figure} -body {
    run_bench ctrl_reset.tcl "samples = 4000\nunknown_outputs = 9\nunknown bits 0101\n"
} -result {0 {unknown_outputs = 9}}

test missing_line {no unknown_outputs line fails the bench} -body {
    lindex [run_bench ctrl_reset.tcl "samples = 4000\n"] 0
} -result 1

test garbled_figure {a garbled figure fails the bench} -body {
    lindex [run_bench ctrl_reset.tcl "samples = 4000\nunknown_outputs = x\n"] 0
} -result 1

test no_samples {a test that sampled nothing fails} -body {
    lindex [run_bench ctrl_reset.tcl "samples = 0\nunknown_outputs = 0\n"] 0
} -result 1

test simulator_error {a simulator exit status fails the bench} -body {
    lindex [run_bench ctrl_reset.tcl "samples = 4000\nunknown_outputs = 0\n" 3] 0
} -result 1

test compile_error {a compile error fails the bench} -body {
    lindex [run_bench ctrl_reset.tcl "samples = 4000\nunknown_outputs = 0\n" 0 1] 0
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
