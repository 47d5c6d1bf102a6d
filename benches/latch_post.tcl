#!/usr/bin/env tclsh
# Start-up time from the latched state: every OTA output common mode within 10 mV of vcm
source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]
set settle 0.0
foreach name {cm1a cm1b cm2a cm2b cm3a cm3b} {
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) $name.txt]]
    set settle [expr {max($settle, [measure::settle $rows 0.010 0 12e-6])}]
}
puts "latch_settle_us = [format %.3f [expr {$settle * 1e6}]]"
