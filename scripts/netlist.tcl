#!/usr/bin/env tclsh
# netlist.tcl SCHEMATIC OUTDIR: one xschem leaf as a .subckt, children left to their own files
lassign $argv schematic outdir
set name [file rootname [file tail $schematic]]
set scratch [file join $outdir .raw $name]
file mkdir $scratch

set here [file dirname [file normalize [info script]]]
set rc [file join [file dirname $here] xschem xschemrc]
if {[catch {exec xschem -n -s -q -x --rcfile $rc \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $scratch $schematic 2>@1} log]} {
    puts stderr "xschem failed on $schematic: $log"
    exit 1
}
set raw [file join $scratch $name.spice]
if {![file exists $raw]} {
    puts stderr "xschem wrote no netlist for $schematic: $log"
    exit 1
}

# keep the top subcircuit only
set in [open $raw]
set text [read $in]
close $in
set start [string first ".subckt $name " $text]
set stop [string first "\n.ends" $text $start]
if {$start < 0 || $stop < 0} {
    puts stderr "no .subckt $name in $raw"
    exit 1
}
set out [open [file join $outdir $name.spice] w]
puts $out "* $name, netlisted by xschem from [file tail $schematic]"
puts $out [string range $text $start [expr {$stop + 5}]]
close $out
