package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl datasheet.tcl]
set cases [file join $root tests cases datasheet]

proc scratch {name text} {
    return [makeFile $text $name]
}

test specs-rows {every [[spec]] with its keys, other tables skipped} -body {
    set specs [datasheet::specs [file join $cases rows.toml]]
    list [llength $specs] [dict get [lindex $specs 0] name] [dict get [lindex $specs 0] min] \
        [dict get [lindex $specs 1] stretch] [dict get [lindex $specs 1] corners]
} -result {3 gain 9 true {tt slow}}

test specs-garbled {a line that is no key and value} -body {
    datasheet::specs [scratch bad.toml "\[\[spec\]\]\nname = \"a\"\nfigure \"b\"\n"]
} -cleanup {removeFile bad.toml} -returnCodes error -match glob -result {*not a key and value*}

test specs-no-figure {a row without its figure} -body {
    datasheet::specs [scratch nofigure.toml "\[\[spec\]\]\nname = \"a\"\n"]
} -cleanup {removeFile nofigure.toml} -returnCodes error -match glob -result {*without figure*}

test values-read {rows grouped with their places} -body {
    set values [datasheet::values [file join $cases values.csv]]
    list [dict size $values] [llength [dict get $values offset]] [lindex [dict get $values gain] 2]
} -result {3 3 {fast 11.75 dB extracted}}

test values-header {a file that is not a values table} -body {
    datasheet::values [scratch header.csv "name,value\na,1\n"]
} -cleanup {removeFile header.csv} -returnCodes error -match glob -result {*unexpected header*}

test values-garbled {a word where the value should be} -body {
    datasheet::values [scratch word.csv "row,where,value,unit,netlist\ngain,tt,high,dB,schematic\n"]
} -cleanup {removeFile word.csv} -returnCodes error -match glob -result {*not a number*}

test values-missing {no file} -body {
    datasheet::values [file join [temporaryDirectory] absent.csv]
} -returnCodes error -match glob -result {no file*}

test summary-extremes {least and greatest with their places, typical at tt} -body {
    set summary [datasheet::summary [dict get [datasheet::values [file join $cases values.csv]] gain]]
    list [dict get $summary least] [dict get $summary typical] [dict get $summary greatest]
} -result {{9.25 slow} 10.5 {11.75 fast}}

test summary-order {the same extremes whichever order the places come in} -body {
    set forward [datasheet::summary {{slow 1.0} {tt 2.0} {fast 3.0}}]
    set backward [datasheet::summary {{fast 3.0} {tt 2.0} {slow 1.0}}]
    list [dict get $forward least] [dict get $backward least] [dict get $forward greatest] \
        [dict get $backward greatest]
} -result {{1.0 slow} {1.0 slow} {3.0 fast} {3.0 fast}}

test summary-negative {samples below zero: the most negative is the least} -body {
    set summary [datasheet::summary [dict get [datasheet::values [file join $cases values.csv]] offset]]
    list [dict get $summary least] [dict get $summary greatest]
} -result {{-1.3 tt/2} {0.7 tt/1}}

test table-rows {one line a row, its source and the unmeasured row} -body {
    set specs [datasheet::specs [file join $cases rows.toml]]
    set values [datasheet::values [file join $cases values.csv]]
    lrange [split [datasheet::table $specs $values "run 1"] \n] 2 end
} -result {{| Gain | ≥ 9 | 9.25 (slow) | 10.5 | 11.8 (fast) | dB | extracted, schematic | run 1 |} {| noise | ≤ 40, stretch | 1.00 (slow) | 2.00 | 3.00 (fast) | nV/rtHz | schematic | run 1 |} {| Model against transistors | ≤ 2 | not measured | | | % | | run 1 |}}

test splice-markers {the text between the markers is replaced} -body {
    datasheet::splice "a\n<b>\nold\n<e>\nz" <b> <e> new
} -result "a\n<b>\nnew\n<e>\nz"

test splice-missing {no markers} -body {
    datasheet::splice "a\nz" <b> <e> new
} -returnCodes error -match glob -result {markers*}

cleanupTests
