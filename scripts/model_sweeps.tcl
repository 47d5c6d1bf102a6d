#!/usr/bin/env tclsh
# Sweeps of the real-number model over every array code and over the R.C spread
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/model_sweeps.tcl PARAMS OUTPUT_FOLDER"
    exit 2
}
lassign $argv params folder
set root [file dirname [file dirname [file normalize [info script]]]]
set params [file normalize $params]
set folder [file normalize $folder]
if {![file readable $params]} {
    puts stderr "model_sweeps: no parameter file $params"
    exit 1
}
file mkdir $folder

# a copy, so that every run sees the same values even if the source is rewritten meanwhile
set source_params $params
set params [file join $folder model.params]
file copy -force $source_params $params

set failures {}
set bands {0 4m 1 1m}
set arrays {c1 c2 cz ld}
set count_window {150 265}

proc compile {top} {
    set sources [concat [lsort [glob [file join $::root model *.sv]]] [file join $::root rtl cretau_ctrl.sv]]
    exec iverilog -g2012 -Wall -I [file join $::root rtl] -I [file join $::root model] -s $top \
        -o [file join $::folder $top.vvp] {*}$sources 2>@1
}

# Output lines of one run, or an error with its last lines
proc run {top args} {
    if {[catch {exec vvp -n [file join $::folder $top.vvp] +params=$::params {*}$args 2>@1} output]} {
        error "$top $args: [join [lrange [split $output \n] end-2 end] { / }]"
    }
    return [split $output \n]
}

proc figures {lines} {
    set result [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc csv {name header rows} {
    set out [open [file join $::folder $name] w]
    puts $out [join $header ,]
    foreach row $rows {
        puts $out [join $row ,]
    }
    close $out
}

proc format_list {values} {
    if {$values eq {}} {
        return "none"
    }
    join $values ", "
}

foreach top {tb_filter tb_model} {
    if {[catch {compile $top} message]} {
        puts stderr "model_sweeps: $top does not compile: $message"
        exit 1
    }
}

# Sweep 1: every code of every array, the others at nominal
set code_rows {}
set code_table {}
foreach {band band_name} $bands {
    foreach k {1 2 3} {
        foreach array $arrays {
            set name q$k$array
            puts "codes: band $band_name, $name"
            if {[catch {run tb_filter +band=$band +sweep=$name} lines]} {
                lappend failures $lines
                continue
            }
            set points {}
            set nominal ""
            foreach line $lines {
                regexp {^nominal = (\d+)$} $line -> nominal
                if {[regexp {^point = (\d+) (\S+) (\S+)$} $line -> code capacitance fc]} {
                    lappend points [list $code $capacitance $fc]
                    lappend code_rows [list $band_name $name $code $capacitance $fc]
                }
            }
            set top [expr {$array eq "ld" ? 31 : 127}]
            if {[llength $points] != $top + 1 || $nominal eq ""} {
                lappend failures "tb_filter +band=$band +sweep=$name: [llength $points] points"
                continue
            }

            # monotonic capacitance, step error against the mean step
            set lsb [expr {([lindex $points end 1] - [lindex $points 0 1]) / $top}]
            set monotonic yes
            set worst_step 0.0
            for {set code 1} {$code <= $top} {incr code} {
                set step [expr {[lindex $points $code 1] - [lindex $points $code-1 1]}]
                if {$step <= 0} {
                    set monotonic no
                }
                set worst_step [expr {max($worst_step, abs($step / $lsb - 1.0))}]
            }
            lappend code_table [list $band_name $name $monotonic [format %.3f $worst_step] \
                [format %.3f [expr {[lindex $points 1 2] / 1e6}]] $nominal \
                [format %.4f [expr {[lindex $points $nominal 2] / 1e6}]] \
                [format %.3f [expr {[lindex $points end 2] / 1e6}]]]
        }
    }
}
csv sweep_codes.csv {band array code capacitance_f fc_hz} $code_rows

# Sweeps 2 and 3: R.C spreads over the count window and a little past it
set spread_rows {}
set im3_rows {}
set code_names {}
foreach band_name {4m 1m} {
    foreach k {1 2 3} {
        foreach array $arrays {
            lappend code_names code_${band_name}_q$k$array
        }
    }
}
if {[catch {figures [run tb_model]} typical]} {
    lappend failures $typical
    set spreads {}
} else {
    set typical_count [dict get $typical count]
    set spreads {}
    for {set target [expr {[lindex $count_window 0] - 5}]} {$target <= [lindex $count_window 1] + 5} {incr target} {
        lappend spreads [expr {($target + 0.5) / ($typical_count + 0.5)}]
    }
}
foreach spread $spreads {
    set scale [expr {sqrt($spread)}]
    puts [format "spread: %.4f" $spread]
    if {[catch {figures [run tb_model +r_scale=$scale +c_scale=$scale]} result]} {
        lappend failures $result
        continue
    }
    set row [list [format %.5f $spread] [format %.5f $scale] [format %.5f $scale]]
    foreach name {count cal_fail error_4m_pct error_1m_pct error_uncal_4m_pct error_uncal_1m_pct} {
        lappend row [dict get $result $name]
    }
    lappend spread_rows $row
    set row [list [format %.5f $spread] [dict get $result count] [dict get $result cal_fail]]
    foreach name [concat {im3_dbc ripple_4m_db ripple_1m_db atten_4m_db} $code_names] {
        lappend row [dict get $result $name]
    }
    lappend im3_rows $row
}
csv sweep_spread.csv {rc_spread r_scale c_scale count cal_fail error_4m_pct error_1m_pct error_uncal_4m_pct
    error_uncal_1m_pct} $spread_rows
csv sweep_im3.csv [concat {rc_spread count cal_fail im3_dbc ripple_4m_db ripple_1m_db atten_4m_db} $code_names] \
    $im3_rows

# Summary of the spread sweeps
set fail_low {}
set fail_high {}
set fail_inside {}
set worst [dict create error_4m 0.0 error_1m 0.0 uncal_4m 0.0 uncal_1m 0.0 im3 -1e9 ripple_4m 0.0 ripple_1m 0.0]
set worst_at [dict create]
foreach row $spread_rows im3_row $im3_rows {
    lassign $row spread - - count cal_fail error_4m error_1m uncal_4m uncal_1m
    lassign $im3_row - - - im3 ripple_4m ripple_1m
    if {$cal_fail} {
        if {$count < [lindex $count_window 0]} {
            lappend fail_low $count
        } elseif {$count > [lindex $count_window 1]} {
            lappend fail_high $count
        } else {
            lappend fail_inside $count
        }
        continue
    }
    foreach {key value} [list error_4m $error_4m error_1m $error_1m uncal_4m $uncal_4m uncal_1m $uncal_1m \
                             im3 $im3 ripple_4m $ripple_4m ripple_1m $ripple_1m] {
        if {$value > [dict get $worst $key]} {
            dict set worst $key $value
            dict set worst_at $key $count
        }
    }
}

# Report
set out [open [file join $folder sweeps.md] w]
puts $out "# Model sweeps\n"
puts $out "The real-number model ran with the parameters of `[string map [list $root/ {}] $source_params]`,\
    copied to `model.params` at the start. The CSV files are written beside this summary in `build/model/`."
puts $out "\n## Array codes\n"
puts $out "Each array moved over its whole code range with the other arrays at their nominal codes.\
    The step error is the largest deviation of one code step from the array's mean step, in LSB."
puts $out "Cutoffs are in MHz, at code 1, at the nominal code and at the top code.\n"
puts $out "| Band | Array | Monotonic | Step error (LSB) | fc at 1 | Nominal code | fc at nominal | fc at top |"
puts $out "|---|---|---|---|---|---|---|---|"
foreach row $code_table {
    puts $out "| [join $row { | }] |"
}
puts $out "\n## R.C spread\n"
puts $out "The spread multiplies every resistance and every capacitance by its square root each, for counts\
    from [expr {[lindex $count_window 0] - 5}] to [expr {[lindex $count_window 1] + 5}]\
    ([llength $spread_rows] runs). Figures below are the worst over the runs without cal_fail.\n"
puts $out "| Figure | Worst | At count |"
puts $out "|---|---|---|"
foreach {key label} {error_4m "Cutoff error after calibration, 4 MHz (%)" error_1m "Cutoff error after calibration, 1 MHz (%)"
    uncal_4m "Cutoff error at nominal codes, 4 MHz (%)" uncal_1m "Cutoff error at nominal codes, 1 MHz (%)"
    ripple_4m "Ripple, 4 MHz (dB)" ripple_1m "Ripple, 1 MHz (dB)" im3 "IM3, 4 MHz band (dBc)"} {
    if {[dict exists $worst_at $key]} {
        puts $out "| $label | [dict get $worst $key] | [dict get $worst_at $key] |"
    } else {
        puts $out "| $label | no run | |"
    }
}
puts $out "\ncal_fail was set below the count window at [format_list $fail_low],\
    above it at [format_list $fail_high], and inside it, by a code leaving its array,\
    at [format_list $fail_inside]."
puts $out "\n## Failures\n"
if {$failures eq {}} {
    puts $out "Every run completed."
} else {
    puts $out "[llength $failures] runs failed:\n"
    foreach failure $failures {
        puts $out "- $failure"
    }
}
close $out
puts "model_sweeps: wrote [file join $folder sweeps.md]"
exit [expr {[llength $failures] > 0}]
