#!/usr/bin/env tclsh
# Unit counts of the front end's resistor strings in the extracted layout
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl strings.tcl]

# designed counts are in the configuration's rows; the comparator's nets carry its instance name
set strings {
    rt_units {vfb vss}
    div_a_units {vref vth}
    div_b_units {vth vss}
    div_c_units {vref vcm}
    div_d_units {vcm vss}
    load_ro_units {xcmp_o1 xcmp_da}
    load_ro2_units {xcmp_o2 xcmp_d3}
}

if {[catch {
    if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
        error "no SIGNOFF_NETLIST: this bench reads the netlist that sign-off extracted"
    }
    set text [bench::read_text $::env(SIGNOFF_NETLIST)]
    strings::extracted $text calfe
    set result [strings::count $text calfe $strings]
} message]} {
    puts stderr "strings: $message"
    exit 1
}

foreach {name ends} $strings {
    bench::figure $name [dict get $result units $name] %d
}
bench::figure dummy_units [dict get $result dummies] %d
