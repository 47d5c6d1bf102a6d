#!/usr/bin/env tclsh
# psrr_figures.tcl mismatch|passband RUN OUT: supply rejection figures from the sample runs of a signoff sim
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval psrr {
    # band, its deck figure and its passband edge
    variable bands {
        4m rejection_4m_db 4e6
        1m rejection_1m_db 1e6
    }
}

# Figures that a run log prints as "name = number", each exactly once
proc psrr::figures {path names} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set result {}
    foreach name $names {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*$" $text]
        if {$values eq {}} {
            error "$path: no $name"
        }
        if {[llength $values] > 2} {
            error "$path: $name printed more than once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Run folders spec/BENCH/tt_sample_N of a signoff sim, as {N folder ...} in sample order from 1
proc psrr::sample_folders {run bench} {
    set numbers {}
    foreach folder [glob -nocomplain -type d -directory [file join $run spec $bench] tt_sample_*] {
        if {![regexp {^tt_sample_(\d+)$} [file tail $folder] -> number]} {
            error "unexpected run folder $folder"
        }
        lappend numbers [scan $number %d]
    }
    if {$numbers eq {}} {
        error "no sample runs of $bench under $run"
    }
    set numbers [lsort -integer $numbers]
    set result {}
    set expected 1
    foreach number $numbers {
        if {$number != $expected} {
            error "sample $expected of $bench missing under $run"
        }
        lappend result $number [file join $run spec $bench tt_sample_$number]
        incr expected
    }
    return $result
}

# Least value and the sample that gave it, the first of equal values
proc psrr::worst {samples values} {
    if {[llength $samples] != [llength $values] || $values eq {}} {
        error "[llength $samples] samples against [llength $values] values"
    }
    set least {}
    foreach sample $samples value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        if {$least eq {} || $value < [lindex $least 0]} {
            set least [list $value $sample]
        }
    }
    return $least
}

# Worst sample, mean, sigma and mean - 3 sigma of one figure
proc psrr::statistics {samples values} {
    lassign [worst $samples $values] least sample
    lassign [measure::spread $values] mean sigma
    dict create worst $least sample $sample mean $mean sigma $sigma floor [expr {$mean - 3.0 * $sigma}]
}

# Least rejection and its frequency over a table's rows from its first frequency up to the edge, the
# edge itself interpolated
proc psrr::passband_worst {table edge} {
    set previous {}
    foreach row $table {
        if {$previous ne {} && [lindex $row 0] <= $previous} {
            error "frequency does not increase at [lindex $row 0]"
        }
        set previous [lindex $row 0]
    }
    set least [list [measure::gain_at $table $edge] $edge]
    foreach row $table {
        lassign $row f value
        if {$f > $edge} break
        if {$value < [lindex $least 0]} {
            set least [list $value $f]
        }
    }
    return $least
}

# Each band and the worse of the two for every sample of a psrr run: {N {4m x 1m y worse z} ...}
proc psrr::mismatch_values {run} {
    variable bands
    set result {}
    foreach {number folder} [sample_folders $run psrr] {
        # psrr is a command bench, whose figures sign-off keeps in command.log
        set log [file join $folder command.log]
        set printed [figures $log {rejection_4m_db rejection_1m_db rejection_db}]
        set row {}
        set worse {}
        foreach {band name edge} $bands {
            set value [dict get $printed $name]
            dict set row $band $value
            if {$worse eq {} || $value < $worse} {
                set worse $value
            }
        }
        if {abs($worse - [dict get $printed rejection_db]) > 1e-3} {
            error "$log: rejection_db [dict get $printed rejection_db] is not the worse band, $worse"
        }
        dict set row worse $worse
        lappend result $number $row
    }
    return $result
}

# Worst over each passband and the worse of the two for every sample of a psrr_sweep run, with the
# frequencies: {N {4m x 4m_hz f 1m y 1m_hz f worse z} ...}
proc psrr::passband_values {run} {
    variable bands
    set result {}
    foreach {number folder} [sample_folders $run psrr_sweep] {
        set row {}
        set worse {}
        foreach {band name edge} $bands {
            lassign [passband_worst [measure::read_table [file join $folder psrr_$band.txt]] $edge] value f
            dict set row $band $value
            dict set row ${band}_hz $f
            if {$worse eq {} || $value < $worse} {
                set worse $value
            }
        }
        dict set row worse $worse
        lappend result $number $row
    }
    return $result
}

proc psrr::column {values key} {
    set column {}
    foreach {number row} $values {
        lappend column [dict get $row $key]
    }
    return $column
}

proc psrr::db {value} {
    format %.1f $value
}

# Mismatch spread of each band and of the worse, as a markdown table, then every sample
proc psrr::mismatch_report {values source} {
    set samples [dict keys $values]
    set lines [list "<!-- generated by scripts/psrr_figures.tcl from the runs in $source, do not edit -->" "" \
        "Supply rejection at 1 MHz, [llength $samples] mismatch samples at tt (dB)" "" \
        "| Band | Worst | Sample | Mean | Sigma | Mean - 3 sigma |" "|---|---|---|---|---|---|"]
    foreach {key label} {4m "4 MHz" 1m "1 MHz" worse "Worse of the two"} {
        set figures [statistics $samples [column $values $key]]
        dict with figures {
            lappend lines "| $label | [db $worst] | $sample | [db $mean] | [format %.2f $sigma] | [db $floor] |"
        }
    }
    lappend lines "" "| Sample | 4 MHz band | 1 MHz band |" "|---|---|---|"
    foreach {number row} $values {
        lappend lines "| $number | [db [dict get $row 4m]] | [db [dict get $row 1m]] |"
    }
    join $lines \n
}

# Worst over each passband for every sample, and the worst of all, as a markdown table
proc psrr::passband_report {values source} {
    set samples [dict keys $values]
    set lines [list "<!-- generated by scripts/psrr_figures.tcl from the runs in $source, do not edit -->" "" \
        "Least supply rejection over each passband, [llength $samples] mismatch samples at tt (dB, MHz)" "" \
        "| Sample | 4 MHz band, up to 4 MHz | at | 1 MHz band, up to 1 MHz | at |" "|---|---|---|---|---|"]
    foreach {number row} $values {
        lappend lines [format "| %d | %s | %.2f | %s | %.3f |" $number [db [dict get $row 4m]] \
            [expr {[dict get $row 4m_hz] / 1e6}] [db [dict get $row 1m]] [expr {[dict get $row 1m_hz] / 1e6}]]
    }
    set all {}
    foreach key {4m 1m worse} {
        lassign [worst $samples [column $values $key]] least sample
        lappend all [db $least] $sample
    }
    lassign $all least4 sample4 least1 sample1 least sample
    lappend lines "| Worst | $least4 | sample $sample4 | $least1 | sample $sample1 |" "" \
        "Worst of all: $least dB, sample $sample."
    join $lines \n
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    lassign $argv kind run out
    if {[llength $argv] != 3 || $kind ni {mismatch passband}} {
        puts stderr "usage: tclsh scripts/psrr_figures.tcl mismatch|passband RUN OUT"
        exit 1
    }
    set source [file normalize $run]
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    }
    if {[catch {psrr::${kind}_report [psrr::${kind}_values $run] $source} text]} {
        puts stderr "psrr_figures: $text"
        exit 1
    }
    file mkdir [file dirname $out]
    set fd [open $out w]
    puts $fd $text
    close $fd
    puts $text
}
