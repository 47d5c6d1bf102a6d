#!/usr/bin/env tclsh
# Input-referred noise at 1 MHz, 4 MHz band, at the codes of one count
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl calibration.tcl]

if {[catch {
    set dir [bench::folder noise]
    set count [calibration::count $dir]
    set circuit [join [list [calibration::harness "Cretau input-referred noise" {} {}] \
        [calibration::params [dict get $count written_4m] 0]] \n]
    set vn [calibration::input_noise $dir noise $circuit 1meg]
} message]} {
    puts stderr "noise: $message"
    exit 1
}
bench::figure vn_in_nv $vn %.2f
