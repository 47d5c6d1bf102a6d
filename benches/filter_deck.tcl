#!/usr/bin/env tclsh
# A plain filter deck with its operating-point hints at the corner's common mode, and the figures it echoes
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl bench.tcl]

# The deck under sign-off's header, its hints include replaced by numbers from the corner's vref
proc filter_deck {path} {
    set text [bench::project_file $path]
    set include ".include [file join $bench::root benches common nodeset.spice]"
    set lines [split $text \n]
    set at [lsearch -exact $lines $include]
    if {$at < 0} {
        error "$path does not include benches/common/nodeset.spice"
    }
    set lines [lreplace $lines $at $at [bench::nodeset]]
    return [join [linsert $lines 1 [bench::header]] \n]
}

# Every 'name = number' line of a log, in order; a figure that is no finite number fails
proc figures {log} {
    set figures {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (.*)$} $log] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$name = $value is no number"
        }
        lappend figures $name $value
    }
    if {$figures eq {}} {
        error "the deck echoed no figure"
    }
    return $figures
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {
        if {[llength $argv] != 1} {
            error "usage: filter_deck.tcl DECK"
        }
        set path [lindex $argv 0]
        # the files that the deck includes name the project as $ROOT, which ngspice reads from the environment
        set ::env(ROOT) $bench::root
        set name [file rootname [file tail $path]]
        set log [bench::ngspice [bench::folder $name] $name [filter_deck $path]]
        set figures [figures $log]
    } message]} {
        puts stderr "filter_deck: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
