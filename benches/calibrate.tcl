#!/usr/bin/env tclsh
# Calibration: one count, then the filter in both bands at the written and at the nominal codes
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl calibration.tcl]
source [file join $here .. tcl measure.tcl]

proc report {table f_programmed} {
    measure::response [measure::read_table $table] $f_programmed
}

if {[catch {
    set dir [bench::folder calibrate]
    set temperature [bench::corner temp 27]
    set count [calibration::count $dir]

    # a mismatch sample runs at the typical corner for the 4 MHz row alone, so it
    # leaves out the other band, the nominal codes and the drift
    set sample [expr {[bench::corner seed {}] ne {}}]
    set cases [list cal_4m [dict get $count written_4m] 0]
    if {!$sample} {
        lappend cases cal_1m [dict get $count written_1m] 1 \
            nominal_4m [dict get $count nominal_4m] 0 \
            nominal_1m [dict get $count nominal_1m] 1
    }
    set tables [calibration::responses $dir ac $temperature $cases]
    set cal_4m [report [dict get $tables cal_4m] 4e6]
    if {!$sample} {
        set cal_1m [report [dict get $tables cal_1m] 1e6]
        set nominal_4m [report [dict get $tables nominal_4m] 4e6]
        set nominal_1m [report [dict get $tables nominal_1m] 1e6]
    }

    # the codes held while the die moves to the other end of the temperature range
    set drift {}
    set others [expr {$sample ? {} : {-40 85}}]
    foreach other $others {
        if {$other == $temperature} continue
        set tables [calibration::responses $dir drift[string map {- m} $other] $other [lrange $cases 0 5]]
        lappend drift [report [dict get $tables cal_4m] 4e6] [report [dict get $tables cal_1m] 1e6]
    }
} message]} {
    puts stderr "calibrate: $message"
    exit 1
}

bench::figure count [dict get $count count] %d
bench::figure cal_fail [dict get $count fail] %d
bench::figure error_4m_pct [dict get $cal_4m error_pct]
bench::figure atten_4m_db [dict get $cal_4m atten_db] %.2f
bench::figure ripple_4m_db [dict get $cal_4m ripple_db]
if {!$sample} {
    bench::figure error_1m_pct [dict get $cal_1m error_pct]
    bench::figure error_uncal_4m_pct [dict get $nominal_4m error_pct]
    bench::figure error_uncal_1m_pct [dict get $nominal_1m error_pct]
    bench::figure ripple_1m_db [dict get $cal_1m ripple_db]
}
foreach {band_4m band_1m} $drift {
    bench::figure error_drift_4m_pct [dict get $band_4m error_pct]
    bench::figure error_drift_1m_pct [dict get $band_1m error_pct]
}
puts stderr "codes written, 4 MHz band: [dict get $count written_4m]"
puts stderr "codes written, 1 MHz band: [dict get $count written_1m]"
