#!/usr/bin/env tclsh
# bench_times.tcl RUN_FOLDER: wall time of each bench run of a sign-off run, from its run folders
# (first file written to last file written), longest first
lassign $argv run
set spec [file join $run spec]
if {![file isdirectory $spec]} {
    puts stderr "no spec folder in $run"
    exit 1
}

set rows {}
foreach bench [glob -nocomplain -type d -directory $spec *] {
    foreach folder [glob -nocomplain -type d -directory $bench *] {
        set times {}
        # links (the controller's compiled model) carry their target's time
        foreach file [glob -nocomplain -type f -directory $folder *] {
            if {[file type $file] eq "link"} continue
            lappend times [file mtime $file]
        }
        if {[llength $times] < 2} continue
        set times [lsort -integer $times]
        lappend rows [list [expr {[lindex $times end] - [lindex $times 0]}] \
            [file tail $bench] [file tail $folder]]
    }
}
if {$rows eq {}} {
    puts stderr "no bench runs under $spec"
    exit 1
}
foreach row [lsort -integer -decreasing -index 0 $rows] {
    lassign $row seconds bench corner
    puts [format "%6d s  %-12s %s" $seconds $bench $corner]
}
