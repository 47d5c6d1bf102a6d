# Stub simulators for the tcltests of the controller benches
package require tcltest

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir [file join $root build work ctrl tcltest]
tcltest::configure -tmpdir [file join $root build work ctrl tcltest]
set stub_folder [tcltest::makeDirectory stubs]

# Stub compiler: writes its -o file unless STUB_COMPILE_STATUS is set
set compiler [file join $stub_folder iverilog]
set channel [open $compiler w]
puts $channel {#!/usr/bin/env tclsh
set index [lsearch $argv -o]
if {[info exists env(STUB_COMPILE_STATUS)]} {
    puts stderr "stub: syntax error"
    exit $env(STUB_COMPILE_STATUS)
}
close [open [lindex $argv [expr {$index + 1}]] w]}
close $channel

# Stub simulator: prints STUB_OUTPUT and exits with STUB_STATUS
set simulator [file join $stub_folder vvp]
set channel [open $simulator w]
puts $channel {#!/usr/bin/env tclsh
puts -nonewline $env(STUB_OUTPUT)
exit [expr {[info exists env(STUB_STATUS)] ? $env(STUB_STATUS) : 0}]}
close $channel

file attributes $compiler -permissions 0755
file attributes $simulator -permissions 0755

# Run BENCH against the stubs, return {exit_status output}
proc run_bench {bench output {status 0} {compile_status ""}} {
    set ::env(IVERILOG) $::compiler
    set ::env(VVP) $::simulator
    set ::env(SIGNOFF_DIR) [file join $::stub_folder run]
    set ::env(STUB_OUTPUT) $output
    set ::env(STUB_STATUS) $status
    unset -nocomplain ::env(STUB_COMPILE_STATUS)
    if {$compile_status ne ""} {
        set ::env(STUB_COMPILE_STATUS) $compile_status
    }
    set code [catch {exec tclsh [file join $::root benches $bench] 2>@1} result]
    return [list $code [string trim $result]]
}
