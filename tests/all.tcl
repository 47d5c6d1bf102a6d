#!/usr/bin/env tclsh
# Runs every tests/**/*.test file and prints one closing line of counts
package require tcltest
set here [file dirname [file normalize [info script]]]
set files [concat [glob -nocomplain -directory $here *.test] [glob -nocomplain -directory $here */*.test]]
set passed 0
set failed 0
foreach file [lsort $files] {
    set result [catch {exec tclsh $file 2>@1} log]
    puts $log
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "[file tail $file]: no tcltest summary"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
