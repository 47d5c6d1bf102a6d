#!/usr/bin/env tclsh
# Figures of the whole-circuit run, from the records that benches/system.sp leaves
source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]
set dir $env(SIGNOFF_DIR)

# settled values: the mean of each record over its last microsecond, with the front end off
set names {cm1a cm1b cm2a cm2b cm3a cm3b}
foreach name [concat $names vcm] {
    set record($name) [measure::read_table [file join $dir $name.txt]]
    set settled($name) [measure::final $record($name) 1e-6]
}

# start-up: every OTA output common mode within 10 mV of its settled value, from the end of the supply ramp
set settle 0.0
set offsets {}
foreach name $names {
    set settle [expr {max($settle, [measure::settle $record($name) 0.010 1e-6 12e-6 $settled($name)])}]
    lappend offsets [expr {$settled($name) - $settled(vcm)}]
}
puts "settle_us = [format %.3f [expr {$settle * 1e6}]]"
puts "startup_offset_mv = [format %.2f [expr {[measure::worst $offsets] * 1e3}]]"

# after calibration: the largest distance of any OTA output common mode from its settled value, from the
# rise of cal_done through 0.5 V (the deck's done_us) to the end of the record
set done [measure::rise [measure::read_table [file join $dir done.txt]] 0.5]
set excursion 0.0
foreach name $names {
    set excursion [expr {max($excursion, [measure::excursion $record($name) $done $settled($name)])}]
}
puts "cm_excursion_mv = [format %.2f [expr {$excursion * 1e3}]]"

# tones over 32..36 us, one period of 250 kHz
set vin [measure::window [measure::read_table [file join $dir vin.txt]] 31.999e-6 36.001e-6]
set vout [measure::window [measure::read_table [file join $dir vout.txt]] 31.999e-6 36.001e-6]
set pass_gain [expr {20 * log10([measure::tone $vout 3.25e6] / [measure::tone $vin 3.25e6])}]
set stop_gain [expr {20 * log10([measure::tone $vout 5.25e6] / [measure::tone $vin 5.25e6])}]
puts "gain_325_db = [format %.3f $pass_gain]"
puts "atten_db = [format %.2f [expr {-$stop_gain}]]"
puts "atten_rel_db = [format %.2f [expr {$pass_gain - $stop_gain}]]"
