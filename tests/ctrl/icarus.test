# The controller's Icarus benches, run for real
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Run a bench with the installed tools in its own folder, return {exit_status output}
proc run_bench {bench} {
    unset -nocomplain ::env(IVERILOG) ::env(VVP)
    set ::env(SIGNOFF_DIR) [file join $::root build work ctrl icarus [file rootname $bench]]
    set code [catch {exec tclsh [file join $::root benches $bench] 2>@1} output]
    return [list $code [string trim $output]]
}

test testbench {the controller's testbench runs with no failure} -body {
    run_bench ctrl_bench.tcl
} -result {0 {failures = 0}}

test reset {the reset test sees no unknown output} -body {
    run_bench ctrl_reset.tcl
} -result {0 {unknown_outputs = 0}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
