#!/usr/bin/env tclsh
# Band change under a running filter, both ways: settling of the output and of every OTA output common mode
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl calibration.tcl]
source [file join $here .. tcl measure.tcl]

namespace eval band {
    # 4 MHz band from the start, 1 MHz band from `up`, 4 MHz again from `down`, to `stop`
    variable times {up 0.5e-6 down 9e-6 stop 17.5e-6}
    variable edge 0.5e-9
    # final value: the mean of the last microsecond before the next change
    variable span 1e-6
    variable tolerance 0.010
    variable records {
        out {v(outp) - v(outn)}
        cm1a {(v(xdut.xfilter.xq1.v1p) + v(xdut.xfilter.xq1.v1n)) / 2}
        cm1b {(v(xdut.xfilter.m1p) + v(xdut.xfilter.m1n)) / 2}
        cm2a {(v(xdut.xfilter.xq2.v1p) + v(xdut.xfilter.xq2.v1n)) / 2}
        cm2b {(v(xdut.xfilter.m2p) + v(xdut.xfilter.m2n)) / 2}
        cm3a {(v(xdut.xfilter.xq3.v1p) + v(xdut.xfilter.xq3.v1n)) / 2}
        cm3b {(v(outp) + v(outn)) / 2}
    }
    # the code drivers' quiet rail of biquad 1, printed but not judged
    variable rail xdut.xfilter.xq1.xdrive.quiet
}

# Nominal codes of each band, {4m {q1c1 82 ...} 1m {...}}, from benches/common/nominal.spice
proc band::nominal {} {
    set text [bench::project_file benches/common/nominal.spice]
    set codes [dict create 4m {} 1m {}]
    foreach {- band name value} [regexp -all -inline {\mn(4m|1m)_(q[123]\w+)=(\d+)} $text] {
        dict set codes $band $name $value
    }
    foreach band {4m 1m} {
        if {[dict size [dict get $codes $band]] != 12} {
            error "[dict size [dict get $codes $band]] nominal codes of the $band band, not 12"
        }
    }
    return $codes
}

# Sources of every code bit and of band: the 4 MHz band's levels, the 1 MHz band's from `up`,
# the 4 MHz band's again from `down`, all bits and band switching together as the controller's outputs do
proc band::sources {codes supply} {
    variable times
    variable edge
    set up [dict get $times up]
    set down [dict get $times down]
    set levels [dict create]
    foreach band {4m 1m} {
        set alter [calibration::alter [dict get $codes $band] [expr {$band eq "1m"}] $supply]
        foreach {- node level} [regexp -all -inline -line {^alter v(\S+) dc = (\S+)$} $alter] {
            dict lappend levels $node $level
        }
    }
    set lines {}
    dict for {node pair} $levels {
        lassign $pair low high
        lappend lines [format "v%s %s 0 pwl(0 %s %g %s %g %s %g %s %g %s)" $node $node \
            $low $up $low [expr {$up + $edge}] $high $down $high [expr {$down + $edge}] $low]
    }
    if {[llength $lines] != 79} {
        error "[llength $lines] code and band sources, not 79"
    }
    return [join $lines \n]
}

proc band::deck {} {
    variable times
    variable records
    variable rail
    set supply [bench::corner vdd 1.2]
    set saved [list v($rail)]
    foreach {name expression} $records {
        lappend saved {*}[regexp -all -inline {v\([^)]+\)} $expression]
    }
    set lines [list "Cretau band change under a running filter" [bench::preamble] \
        [bench::project_file benches/common/cretau_ports.spice] \
        [sources [nominal] $supply] \
        "vsup vdd 0 {vdd}" \
        [bench::project_file benches/common/harness.spice] \
        [bench::nodeset] \
        "* 0.1 V differential at the input, so that the output stands away from zero" \
        "vip ip 0 {vicm + 0.05}" "vin in 0 {vicm - 0.05}" \
        ".options method=gear reltol=1e-4 klu" .control "set num_threads=1" \
        "save [join [lsort -unique $saved]]" \
        "tran 2n [dict get $times stop] 0 20n"]
    foreach {name expression} $records {
        lappend lines "let $name = $expression" "wrdata $name.txt $name"
    }
    lappend lines "wrdata rail.txt v($rail)" .endc .end
    return [join $lines \n]
}

# Settling after each change: the latest time at which any record is outside the tolerance of its
# final value, from the change
proc band::settling {dir} {
    variable times
    variable records
    variable span
    variable tolerance
    set windows [list up [dict get $times up] [dict get $times down] \
        down [dict get $times down] [dict get $times stop]]
    set result [dict create]
    foreach {label from to} $windows {
        set worst 0.0
        set which {}
        foreach {name expression} $records {
            set rows [measure::read_table [file join $dir $name.txt]]
            set settle [measure::settle_final $rows $tolerance $from $to $span]
            if {$settle >= $worst} {
                set worst $settle
                set which $name
            }
        }
        dict set result $label [list $worst $which]
    }
    return $result
}

# The rail's lowest level after each change and its level 3 us later, against its level before
proc band::rail {dir} {
    variable times
    set rows [measure::read_table [file join $dir rail.txt]]
    set result {}
    foreach {label from to} [list up [dict get $times up] [dict get $times down] \
            down [dict get $times down] [dict get $times stop]] {
        set before [measure::mean $rows [expr {$from - 0.2e-6}] $from]
        set lowest [tcl::mathfunc::min {*}[lmap row [measure::window $rows $from $to] {lindex $row 1}]]
        set later [measure::mean $rows [expr {$from + 2.95e-6}] [expr {$from + 3.05e-6}]]
        lappend result $label [list [expr {$before - $lowest}] [expr {$before - $later}]]
    }
    return $result
}

if {[catch {
    set dir [bench::folder band]
    bench::ngspice $dir band [band::deck]
    set settling [band::settling $dir]
    set rail [band::rail $dir]
} message]} {
    puts stderr "band: $message"
    exit 1
}
set worst 0.0
foreach {label direction} {up "4 to 1 MHz" down "1 to 4 MHz"} {
    lassign [dict get $settling $label] settle which
    puts stderr [format "band %s: settled within 10 mV after %.3f us (last: %s)" $direction [expr {$settle * 1e6}] $which]
    lassign [dict get $rail $label] dip later
    puts stderr [format "band %s: driver rail %.1f mV down at most, %.1f mV down 3 us after" $direction \
        [expr {$dip * 1e3}] [expr {$later * 1e3}]]
    set worst [expr {max($worst, $settle)}]
}
bench::figure band_settle_us [expr {$worst * 1e6}]
