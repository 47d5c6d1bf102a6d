#!/usr/bin/env tclsh
# plot_response.tcl RUN_FOLDER PNG: calibrated responses of both bands at every corner, from a sign-off run
lassign $argv run png
set plots {}
foreach corner {tt slow fast} {
    foreach band {4m 1m} {
        set table [file join $run spec calibrate $corner ac_cal_$band.txt]
        if {![file readable $table]} {
            puts stderr "no table $table"
            exit 1
        }
        lappend plots "'$table' using (\$1/1e6):2 with lines title '$band $corner'"
    }
}
set script [join [list \
    "set terminal pngcairo size 720,420 font ',10'" "set output '$png'" \
    "set logscale x" "set xrange \[0.1:20\]" "set yrange \[-70:5\]" "set grid" \
    "set xlabel 'frequency (MHz)'" "set ylabel 'gain (dB)'" \
    "set title 'Calibrated response, front end extracted, filter schematic, sign-off run of .ci/run'" \
    "set key bottom left" "plot [join $plots {, }]"] \n]
exec gnuplot << $script
