#!/usr/bin/env tclsh
# Extracted fringe of the unit capacitors, a unit, from the netlists of layout/unitcap.tcl

namespace eval unitcap {}

proc unitcap::farads {text} {
    array set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp {^([-+0-9.eE]+)([afpnu]?)$} $text -> number suffix] && [string is double -strict $number]} {
        if {$suffix eq ""} {return $number}
        return [expr {$number * $scale($suffix)}]
    }
    error "not a capacitance: $text"
}

# MIM devices, and the capacitances of net top a unit in fF: {units N plates C other C}
proc unitcap::parse {path} {
    if {![file readable $path]} {error "no netlist $path"}
    set units 0
    set plates 0.0
    set other 0.0
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set number 0
    foreach line $lines {
        incr number
        regsub {\$.*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [regexp {^\.(subckt|ends)\M} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- $line {
            {^X\S* +top +bot +cap_cmim( |$)} - {^X\S* +bot +top +cap_cmim( |$)} {
                incr units
            }
            {^C\S* +\S+ +\S+ +\S+$} {
                lassign $words - a b value
                if {[catch {unitcap::farads $value} farads]} {
                    error "$path:$number: $farads"
                }
                set nets [lsort [list $a $b]]
                if {$nets eq {bot top}} {
                    set plates [expr {$plates + $farads * 1e15}]
                } elseif {"top" in $nets && $a ne $b} {
                    set other [expr {$other + $farads * 1e15}]
                }
            }
            default {
                error "$path:$number: cannot parse: $line"
            }
        }
    }
    if {$units == 0} {error "no cap_cmim between top and bot in $path"}
    return [dict create units $units plates [expr {$plates / $units}] other [expr {$other / $units}]]
}

proc unitcap::table {folder} {
    set lines [list [format "%-13s %-6s %5s %10s %10s" cell layout units top-bot top-other] \
        [format "%-13s %-6s %5s %10s %10s" "" "" "" "fF/unit" "fF/unit"]]
    foreach cell {ucap ucap_half ucap_quarter ucap_eighth} {
        foreach layout {lone row} {
            set figures [unitcap::parse [file join $folder ${cell}_$layout.spice]]
            dict with figures {
                lappend lines [format "%-13s %-6s %5d %10.3f %10.3f" $cell $layout $units $plates $other]
            }
        }
    }
    return [join $lines \n]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {unitcap::table [file join $root build layout unitcap]} text]} {
        puts stderr "unitcap: $text"
        exit 1
    }
    set fd [open [file join $root build layout unitcap.txt] w]
    puts $fd $text
    close $fd
    puts $text
}
