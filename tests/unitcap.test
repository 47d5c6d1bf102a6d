package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts unitcap.tcl]
set cases [file join $here cases unitcap]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-6}
}

test unitcap-row {ten units, 14 fF between the plates and 5.2 fF to the substrate} -body {
    set figures [unitcap::parse [file join $cases ten.spice]]
    list [dict get $figures units] [near [dict get $figures plates] 1.4] [near [dict get $figures other] 0.52]
} -result {10 1 1}

test unitcap-swapped {the plates in the other order give the same figure} -body {
    set figures [unitcap::parse [file join $cases swapped.spice]]
    list [dict get $figures units] [near [dict get $figures plates] 1.4] [near [dict get $figures other] 0.52]
} -result {10 1 1}

test unitcap-garbled {a capacitance that is not a number} -body {
    unitcap::parse [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*garbled.spice:15: not a capacitance: 5,2f}

test unitcap-truncated {a capacitor line with no value} -body {
    unitcap::parse [makeFile "X0 top bot cap_cmim l=2u w=2u\nC0 bot top\n" truncated.spice]
} -cleanup {removeFile truncated.spice} -returnCodes error -match glob -result {*:2: cannot parse: C0 bot top}

test unitcap-no-device {capacitances and no cap_cmim} -body {
    unitcap::parse [file join $cases nocap.spice]
} -returnCodes error -match glob -result {no cap_cmim*}

test unitcap-missing {no netlist} -body {
    unitcap::parse [file join $cases absent.spice]
} -returnCodes error -match glob -result {no netlist*}

cleanupTests
