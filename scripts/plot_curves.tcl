#!/usr/bin/env tclsh
# plot_curves.tcl KIND SOURCE PNG [TITLE]: datasheet curves with gnuplot
#   twotone SOURCE: an im3 run folder (vout.txt); psrr SOURCE: a psrr_sweep run folder (psrr_4m.txt, psrr_1m.txt);
#   spread SOURCE: the model's Nt sweep (build/model/nt_sweep.csv)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

proc fail {message} {
    puts stderr "plot_curves: $message"
    exit 1
}

proc gnuplot {png title lines} {
    set script [join [concat [list "set terminal pngcairo size 720,420 font ',10'" "set output '$png'" \
        "set grid" "set title '$title'"] $lines] \n]
    exec gnuplot << $script
}

proc data_file {name rows} {
    set path [file join $::root build figures $name]
    file mkdir [file dirname $path]
    set out [open $path w]
    foreach row $rows {
        puts $out [join $row]
    }
    close $out
    return $path
}

# Output spectrum of the two-tone run, bins of 100 kHz over the 10 us window after settling
proc twotone {source png title} {
    set samples [measure::window [measure::read_table [file join $source vout.txt]] 3.999e-6 14.001e-6]
    set reference [measure::tone $samples 1.9e6]
    set rows {}
    for {set k 1} {$k <= 80} {incr k} {
        set f [expr {$k * 1e5}]
        set level [expr {20 * log10(max([measure::tone $samples $f], 1e-12) / $reference)}]
        lappend rows [list [expr {$f / 1e6}] $level]
    }
    set data [data_file twotone.txt $rows]
    gnuplot $png $title [list "set xlabel 'frequency (MHz)'" "set ylabel 'output (dBc of the 1.9 MHz tone)'" \
        "set yrange \[-160:10\]" "set xrange \[0:8\]" \
        "plot '$data' using 1:(-160):(0):(\$2+160) with vectors nohead lw 2 notitle"]
}

proc psrr {source png title} {
    set plots {}
    foreach band {4m 1m} {
        set table [file join $source psrr_$band.txt]
        if {![file readable $table]} {
            fail "no table $table"
        }
        measure::read_table $table
        lappend plots "'$table' using (\$1/1e6):2 with lines title '$band band'"
    }
    gnuplot $png $title [list "set logscale x" "set xrange \[0.01:30\]" "set xlabel 'frequency (MHz)'" \
        "set ylabel 'rejection (dB)'" "set key bottom left" "plot [join $plots {, }]"]
}

# Cutoff error after calibration against the R.C spread, both bands, from the model's sweep; a spread
# whose calibration failed keeps its nominal codes and is left out of the calibrated curves
proc spread {source png title} {
    if {![file readable $source]} {
        fail "no sweep table $source"
    }
    set in [open $source]
    set header [split [gets $in] ,]
    close $in
    set columns {}
    foreach name {rc_spread cal_fail error_4m_pct error_1m_pct error_uncal_4m_pct} {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "no column $name in $source"
        }
        lappend columns [expr {$index + 1}]
    }
    lassign $columns spread failed cal4 cal1 uncal4
    set calibrated {(column(FAILED) == 0 ? column(ERROR) : 1/0)}
    set plots [list \
        "'$source' every ::1 using $spread:[string map [list FAILED $failed ERROR $cal4] $calibrated] with linespoints pt 7 ps 0.4 title 'calibrated, 4 MHz'" \
        "'$source' every ::1 using $spread:[string map [list FAILED $failed ERROR $cal1] $calibrated] with linespoints pt 7 ps 0.4 title 'calibrated, 1 MHz'" \
        "'$source' every ::1 using $spread:$uncal4 with lines dt 2 title 'nominal codes, 4 MHz'"]
    gnuplot $png $title [list "set datafile separator ','" "set logscale y" "set yrange \[0.01:100\]" \
        "set xlabel 'unit R.C over its typical value'" "set ylabel 'cutoff error (%)'" "set key top center" \
        "plot [join $plots {, }]"]
}

lassign $argv kind source png title
if {$png eq ""} {
    fail "usage: tclsh scripts/plot_curves.tcl twotone|psrr|spread SOURCE PNG \[TITLE\]"
}
if {[catch {
    switch -- $kind {
        twotone { twotone $source $png $title }
        psrr { psrr $source $png $title }
        spread { spread $source $png $title }
        default { error "unknown kind $kind" }
    }
} message]} {
    fail $message
}
