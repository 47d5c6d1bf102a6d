package require tcltest
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. scripts bench_times.tcl]

# a run folder with spec/BENCH/CORNER and files of set times
proc run_folder {name runs} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    foreach {bench corner times} $runs {
        set folder [file join $root spec $bench $corner]
        file mkdir $folder
        set k 0
        foreach time $times {
            set path [file join $folder file$k]
            close [open $path w]
            file mtime $path $time
            incr k
        }
    }
    return $root
}

test times-order {wall times, longest first, in either order of folders} -body {
    set root [run_folder order {system tt {1000 1600} calibrate tt {1000 1100 1300} latch fast {1000 1040}}]
    exec tclsh $script $root
} -cleanup {file delete -force [file join [temporaryDirectory] order]} -result \
"   600 s  system       tt
   300 s  calibrate    tt
    40 s  latch        fast"

test times-link {a link to an older file is left out} -body {
    set root [run_folder link {system tt {5000 5600}}]
    set old [file join [temporaryDirectory] old_target]
    close [open $old w]
    file mtime $old 100
    file link -symbolic [file join $root spec system tt model] $old
    exec tclsh $script $root
} -cleanup {
    file delete -force [file join [temporaryDirectory] link]
    file delete [file join [temporaryDirectory] old_target]
} -result "   600 s  system       tt"

test times-missing {no spec folder} -body {
    exec tclsh $script [file join [temporaryDirectory] absent_run]
} -returnCodes error -match glob -result {no spec folder*}

test times-empty {spec folder with no runs} -body {
    set root [run_folder empty {}]
    file mkdir [file join $root spec]
    exec tclsh $script $root
} -cleanup {file delete -force [file join [temporaryDirectory] empty]} -returnCodes error -match glob -result {no bench runs*}

cleanupTests
