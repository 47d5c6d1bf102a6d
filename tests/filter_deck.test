package require tcltest
namespace import ::tcltest::*
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches filter_deck.tcl]
array unset ::env SIGNOFF_*

test deck-hints {the include gives way to numbers at 2 vref / 3, under the title} -body {
    set ::env(SIGNOFF_VREF) 0.57
    set lines [split [filter_deck tests/cases/filter_deck/hinted.sp] \n]
    unset ::env(SIGNOFF_VREF)
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^\.nodeset .*=0\.38( |$)}]] \
        [llength [lsearch -all -glob $lines *nodeset.spice*]] [expr {[lsearch -exact $lines {r1 a 0 1k}] > 1}]
} -result {{Deck with the filter's hints} 12 0 1}

test deck-no-hints {a deck without the hints include fails} -body {
    filter_deck tests/cases/filter_deck/unhinted.sp
} -returnCodes error -match glob -result {*does not include benches/common/nodeset.spice}

test figures-order {every figure in order, repeated names kept} -body {
    figures "Circuit: x\nnotch_depth_db = 48.5\nlow1                =  -4.8e+01\nnotch_depth_db = 53.5\nrejection_db = 4.1e+01\n"
} -result {notch_depth_db 48.5 notch_depth_db 53.5 rejection_db 4.1e+01}

test figures-garbled {a figure that is no number fails} -body {
    figures "margin_mv = nan\n"
} -returnCodes error -match glob -result {margin_mv = nan is no number}

test figures-none {a log with no figure fails} -body {
    figures "Circuit: x\nheadroom void: 2 devices not found\n"
} -returnCodes error -result {the deck echoed no figure}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
