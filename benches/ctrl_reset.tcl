#!/usr/bin/env tclsh
# Controller reset test in Icarus, prints unknown_outputs = N

source [file join [file dirname [file normalize [info script]]] ctrl_bench.tcl]

set folder [run_folder $root]
set output [icarus_run $root $folder tb_ctrl_reset {tests/ctrl/tb_ctrl_reset.sv rtl/cretau_ctrl.sv}]
set unknown [figure $output unknown_outputs]
if {[figure $output samples] == 0} {
    fail "the reset test took no samples"
}
puts "unknown_outputs = $unknown"
