#!/usr/bin/env tclsh
# calfe and its leaves in one file for LVS, without the wire-load estimates of the schematics
set root [file dirname [file dirname [file normalize [info script]]]]
set target [lindex $argv 0]
set parts [list [file join $root spice calfe.spice]]
foreach cell {calfe_vi calfe_ramp calfe_div calfe_cmp ures ucap} {
    lappend parts [file join $root build xschem $cell.spice]
}
set lines {}
foreach part $parts {
    set in [open $part]
    foreach line [split [read $in] \n] {
        # a drawn block carries its own wiring, so the estimated loads go
        if {[regexp {^C\S*\s} $line]} continue
        lappend lines $line
    }
    close $in
}
file mkdir [file dirname $target]
set out [open $target w]
puts $out [join $lines \n]
close $out
