package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl strings.tcl]

proc case {name} {
    set in [open [file join $::here cases strings $name.spice]]
    set text [read $in]
    close $in
    return $text
}

set strings {p {a b} q {b c} r {x y}}

test count-known {strings of 5, 3 and 2 units and three dummies} -body {
    set result [strings::count [case known] blk $::strings]
    list [dict get $result units] [dict get $result shorted] [dict get $result dummies]
} -result {{p 5 q 3 r 2} {p 0 q 0 r 0} 3}

test count-reversed {end nets in the other order give the same counts} -body {
    dict get [strings::count [case known] blk {r {y x} q {c b} p {b a}}] units
} -result {r 2 q 3 p 5}

test count-shorted {a unit with its two nodes merged leaves one less in series} -body {
    set result [strings::count [case shorted] blk $::strings]
    list [dict get $result units] [dict get $result shorted]
} -result {{p 4 q 3 r 2} {p 1 q 0 r 0}}

test count-shorted-end {a unit shorted on an end net of one string counts against that string} -body {
    set text [regsub -line {^X0 a n1 } [case known] {X0 a a }]
    set text [regsub -line {^X1 n2 n1 } $text {X1 n2 a }]
    dict get [strings::count $text blk $::strings] units
} -result {p 4 q 3 r 2}

test count-shorted-shared {a unit shorted on a net of two strings belongs to neither} -body {
    set text [regsub -line {^X5 b m1 } [case known] {X5 b b }]
    set text [regsub -line {^X6 m1 m2 } $text {X6 b m2 }]
    strings::count $text blk $::strings
} -returnCodes error -match glob -result {shorted unit X5 on net b belongs to strings p, q}

test count-other-subcircuit {only the named subcircuit is read} -body {
    dict get [strings::count [case known] other {s {a b}}] units
} -result {s 1}

test count-no-subcircuit {a subcircuit the netlist lacks} -body {
    strings::count [case known] calfe $::strings
} -returnCodes error -result {no subcircuit calfe in the netlist}

test count-missing-end {an end net on no resistor} -body {
    strings::count [case known] blk {p {a nowhere} q {b c} r {x y}}
} -returnCodes error -result {string p: end net nowhere is on no resistor}

test count-other-end {a walk that reaches another string's end net} -body {
    strings::count [case known] blk {p {a c} q {b c} r {x y}}
} -returnCodes error -match glob -result {string p: no series path from a to c; from a it ends on b}

test count-garbled-line {an rppd line with no body node} -body {
    strings::count [case garbled] blk $::strings
} -returnCodes error -match glob -result {line 12: not an rppd instance*}

test count-garbled-number {a width that is not a number} -body {
    strings::count [string map {{X9 k1 Y vss rppd l=3.6u w=1u} {X9 k1 Y vss rppd l=3.6u w=one}} [case known]] blk $::strings
} -returnCodes error -match glob -result {line 22: not a number: one*}

test count-garbled-continuation {a continuation with no line before it} -body {
    strings::count "+ w=1u\n[case known]" blk $::strings
} -returnCodes error -result {line 1 continues no line}

test count-nonunit {a unit twice as long} -body {
    strings::count [case nonunit] blk $::strings
} -returnCodes error -match glob -result {X6 on line 20 is not the unit size*}

test count-multiplier {m=2 is two units} -body {
    strings::count [string map {{X8 x k1 vss rppd l=3.6e-6 w=1e-6} {X8 x k1 vss rppd l=3.6e-6 w=1e-6 m=2}} [case known]] blk $::strings
} -returnCodes error -match glob -result {line 21: m=2 on a unit resistor*}

test count-branch {a third unit on an inner net} -body {
    strings::count [case branch] blk $::strings
} -returnCodes error -match glob -result {string p: no series path from a to b; from a it branches at n3 into 3 units*}

test count-loop {a string that returns to its start} -body {
    strings::count [case loop] blk $::strings
} -returnCodes error -match glob -result {string p: no series path from a to b; from a it loops back to a*}

test count-parallel {two paths between the same ends} -body {
    strings::count [string map {{C0 n1 vss 1f} {X14 x Y vss rppd l=3.6u w=1u}} [case known]] blk $::strings
} -returnCodes error -result {string r: 2 parallel paths from x to y}

test count-stray {a unit of no string} -body {
    strings::count [case stray] blk $::strings
} -returnCodes error -result {X12 between s1 and s2 belongs to no string}

test extracted-flat {the hand-written extraction is flat} -body {
    strings::extracted [case known] blk
} -result {}

test extracted-schematic {a subcircuit built of the netlist's own subcircuits} -body {
    strings::extracted [case schematic] blk
} -returnCodes error -result {blk instantiates unit, defined in the same netlist: not an extracted layout}

test extracted-empty {a flat subcircuit with no rppd} -body {
    strings::extracted ".subckt blk a b\nC0 a b 1f\n.ends" blk
} -returnCodes error -result {blk holds no rppd of its own: not an extracted layout}

cleanupTests
