package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts psrr_figures.tcl]
source $script

proc near {value expected} {
    expr {abs($value - $expected) < 1e-6}
}

# a signoff sim folder with spec/BENCH/tt_sample_N holding the given files
proc run_folder {name bench samples} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    foreach {number files} $samples {
        set folder [file join $root spec $bench tt_sample_$number]
        file mkdir $folder
        foreach {file text} $files {
            set out [open [file join $folder $file] w]
            puts -nonewline $out $text
            close $out
        }
    }
    return $root
}

proc psrr_log {band4 band1} {
    set worse [expr {min($band4, $band1)}]
    return "Note: Dynamic gmin stepping completed\nrejection_4m_db = $band4\nReset re-loads circuit\n\
rejection_1m_db = $band1\nrejection_db = $worse\nNote: Simulation executed from .control section\n"
}

proc sweep_table {rows} {
    set text {}
    foreach {f value} $rows {
        append text [format " %.10e  %.10e \n" $f $value]
    }
    return $text
}

# figures of a run log
test figures-known {each figure as printed} -body {
    set root [run_folder known psrr [list 1 [list run.log [psrr_log 64.7961 42.4343]]]]
    set printed [psrr::figures [file join $root spec psrr tt_sample_1 run.log] {rejection_4m_db rejection_1m_db rejection_db}]
    list [dict get $printed rejection_4m_db] [dict get $printed rejection_1m_db] [dict get $printed rejection_db]
} -cleanup {file delete -force [file join [temporaryDirectory] known]} -result {64.7961 42.4343 42.4343}

test figures-missing {a run that stopped before the 1 MHz band} -body {
    set root [run_folder missing psrr {1 {run.log "rejection_4m_db = 64.8\nError: no convergence\n"}}]
    psrr::figures [file join $root spec psrr tt_sample_1 run.log] {rejection_4m_db rejection_1m_db}
} -cleanup {file delete -force [file join [temporaryDirectory] missing]} -returnCodes error -match glob \
    -result {*no rejection_1m_db}

test figures-garbled {a figure that is not a number} -body {
    set root [run_folder garbled psrr {1 {run.log "rejection_4m_db = 64.8\nrejection_1m_db = 4x2.4\n"}}]
    psrr::figures [file join $root spec psrr tt_sample_1 run.log] {rejection_4m_db rejection_1m_db}
} -cleanup {file delete -force [file join [temporaryDirectory] garbled]} -returnCodes error -match glob \
    -result {*rejection_1m_db is not a number*}

test figures-twice {a figure printed twice is ambiguous} -body {
    set root [run_folder twice psrr {1 {run.log "rejection_1m_db = 42.4\nrejection_1m_db = 48.0\n"}}]
    psrr::figures [file join $root spec psrr tt_sample_1 run.log] {rejection_1m_db}
} -cleanup {file delete -force [file join [temporaryDirectory] twice]} -returnCodes error -match glob \
    -result {*more than once}

test figures-no-log {no run log} -body {
    psrr::figures [file join [temporaryDirectory] nowhere run.log] {rejection_db}
} -returnCodes error -match glob -result {no run log*}

# worst and statistics
test worst-first-order {the least value and its sample, least first} -body {
    psrr::worst {1 2 3} {40.5 45.0 47.25}
} -result {40.5 1}

test worst-last-order {the least value and its sample, least last} -body {
    psrr::worst {1 2 3} {47.25 45.0 40.5}
} -result {40.5 3}

test worst-garbled {a value that is not a number} -body {
    psrr::worst {1 2} {45.0 n/a}
} -returnCodes error -match glob -result {not a number*}

test worst-empty {no values} -body {
    psrr::worst {} {}
} -returnCodes error -match glob -result {*samples against*}

test statistics-known {mean 42, sigma 2, floor 36} -body {
    set figures [psrr::statistics {1 2 3} {40 42 44}]
    list [dict get $figures worst] [dict get $figures sample] [near [dict get $figures mean] 42] \
        [near [dict get $figures sigma] 2] [near [dict get $figures floor] 36]
} -result {40 1 1 1 1}

test statistics-reversed {the same values in the other order move only the worst sample} -body {
    set figures [psrr::statistics {1 2 3} {44 42 40}]
    list [dict get $figures worst] [dict get $figures sample] [near [dict get $figures floor] 36]
} -result {40 3 1}

test statistics-one {one sample has no spread} -body {
    psrr::statistics {1} {40}
} -returnCodes error -match glob -result {a spread needs two values*}

# worst over a passband
test passband-dip {a dip inside the band, a deeper one above the edge left out} -body {
    lassign [psrr::passband_worst {{1e4 60} {1e6 45} {2e6 38} {3e6 42} {4e6 44} {5e6 30}} 4e6] value f
    list [near $value 38] [near $f 2e6]
} -result {1 1}

test passband-edge {falling through the edge: the edge itself, interpolated in log frequency} -body {
    lassign [psrr::passband_worst {{1e4 60} {3e6 50} {5e6 30}} 4e6] value f
    list [near $value [expr {50 - 20 * log(4.0 / 3) / log(5.0 / 3)}]] $f
} -result {1 4e6}

test passband-first {the least at the lowest frequency of the table} -body {
    lassign [psrr::passband_worst {{1e4 30} {1e6 45} {4e6 50} {8e6 20}} 4e6] value f
    list [near $value 30] [near $f 1e4]
} -result {1 1}

test passband-order {frequency must increase} -body {
    psrr::passband_worst {{1e4 60} {2e6 45} {1e6 40} {5e6 30}} 4e6
} -returnCodes error -match glob -result {frequency does not increase*}

test passband-short {a table that ends below the edge} -body {
    psrr::passband_worst {{1e4 60} {2e6 45}} 4e6
} -returnCodes error -match glob -result {*outside the table}

# whole runs
test mismatch-values {each band and the worse, sample by sample} -body {
    set root [run_folder mismatch psrr [list 1 [list command.log [psrr_log 64.8 42.4]] \
        2 [list command.log [psrr_log 39.5 48.0]] 3 [list command.log [psrr_log 61.0 45.5]]]]
    set values [psrr::mismatch_values $root]
    list [psrr::column $values 4m] [psrr::column $values 1m] [psrr::column $values worse]
} -cleanup {file delete -force [file join [temporaryDirectory] mismatch]} \
    -result {{64.8 39.5 61.0} {42.4 48.0 45.5} {42.4 39.5 45.5}}

test mismatch-gap {a sample missing from the run} -body {
    set root [run_folder gap psrr [list 1 [list command.log [psrr_log 64.8 42.4]] 3 [list command.log [psrr_log 61.0 45.5]]]]
    psrr::mismatch_values $root
} -cleanup {file delete -force [file join [temporaryDirectory] gap]} -returnCodes error -match glob \
    -result {sample 2 of psrr missing*}

test mismatch-worse {a printed worse that is not the lesser band} -body {
    set root [run_folder worse psrr {1 {command.log "rejection_4m_db = 64.8\nrejection_1m_db = 42.4\nrejection_db = 64.8\n"}}]
    psrr::mismatch_values $root
} -cleanup {file delete -force [file join [temporaryDirectory] worse]} -returnCodes error -match glob \
    -result {*is not the worse band*}

test mismatch-none {no runs at all} -body {
    psrr::mismatch_values [file join [temporaryDirectory] empty_run]
} -returnCodes error -match glob -result {no sample runs of psrr*}

test passband-values {each band up to its own edge} -body {
    set band4 [sweep_table {1e4 60 1e6 56 2e6 41 4e6 47 8e6 20}]
    set band1 [sweep_table {1e4 60 5e5 48 1e6 52 2e6 10}]
    set root [run_folder passband psrr_sweep [list 1 [list psrr_4m.txt $band4 psrr_1m.txt $band1]]]
    set row [dict get [psrr::passband_values $root] 1]
    list [dict get $row 4m] [dict get $row 4m_hz] [dict get $row 1m] [dict get $row 1m_hz] [dict get $row worse]
} -cleanup {file delete -force [file join [temporaryDirectory] passband]} -result {41.0 2000000.0 48.0 500000.0 41.0}

test passband-garbled {a table with a broken line} -body {
    set root [run_folder broken psrr_sweep [list 1 [list psrr_4m.txt " 1e4 60\n 1e6 5x6\n 8e6 20\n" \
        psrr_1m.txt [sweep_table {1e4 60 2e6 10}]]]]
    psrr::passband_values $root
} -cleanup {file delete -force [file join [temporaryDirectory] broken]} -returnCodes error -match glob \
    -result {*not a number*}

test passband-no-table {a sample run without its 1 MHz band table} -body {
    set root [run_folder lost psrr_sweep [list 1 [list psrr_4m.txt [sweep_table {1e4 60 8e6 20}]]]]
    psrr::passband_values $root
} -cleanup {file delete -force [file join [temporaryDirectory] lost]} -returnCodes error -match glob \
    -result {no table*}

# the script
test script-report {the generated table names its generator and its figures} -body {
    set root [run_folder report psrr [list 1 [list command.log [psrr_log 64.0 44.0]] 2 [list command.log [psrr_log 60.0 40.0]]]]
    set out [file join [temporaryDirectory] report.md]
    exec tclsh $script mismatch $root $out
    set in [open $out]
    set text [read $in]
    close $in
    list [string match "<!-- generated by scripts/psrr_figures.tcl *" $text] \
        [string match "*| 1 MHz | 40.0 | 2 | 42.0 | 2.83 | 33.5 |*" $text] \
        [string match "*| Worse of the two | 40.0 | 2 | 42.0 | 2.83 | 33.5 |*" $text]
} -cleanup {
    file delete -force [file join [temporaryDirectory] report]
    file delete [file join [temporaryDirectory] report.md]
} -result {1 1 1}

test script-fails {a run with no samples ends the script with an error} -body {
    exec tclsh $script passband [file join [temporaryDirectory] empty_run] [file join [temporaryDirectory] none.md]
} -returnCodes error -match glob -result {*no sample runs of psrr_sweep*}

cleanupTests
