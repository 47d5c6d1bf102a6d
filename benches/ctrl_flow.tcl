#!/usr/bin/env tclsh
# Controller layout by OpenROAD-flow-scripts, prints route violations and worst slack

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr $message
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing flow report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {corner {setup ns hold ns}} from lines "CORNER setup X hold Y"
proc corner_slack {text corners} {
    set slack {}
    foreach line [split $text \n] {
        set number {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
        if {[regexp "^\\s*(\\S+) setup ($number) hold ($number)\\s*\$" $line -> corner setup hold]} {
            dict set slack $corner [list setup $setup hold $hold]
        }
    }
    foreach corner $corners {
        if {![dict exists $slack $corner]} {
            fail "no slack for corner $corner in the flow's report"
        }
    }
    return $slack
}

proc worst {slack corners kind} {
    set values {}
    foreach corner $corners {
        lappend values [dict get $slack $corner $kind]
    }
    return [tcl::mathfunc::min {*}$values]
}

# Violation count from the detailed router's final DRC report
proc route_violations {text} {
    set total 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr total
        }
    }
    return $total
}

# The router's own count in its log, which must agree with the report
proc logged_violations {text} {
    set count ""
    foreach line [split $text \n] {
        if {[regexp {Number of violations = ([0-9]+)\.?\s*$} $line -> number]} {
            set count $number
        }
    }
    if {$count eq ""} {
        fail "no violation count in the detailed router's log"
    }
    return $count
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {![info exists env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }
    set cores [exec nproc]
    if {$cores > 2} {
        set cores 2
    }
    set corners {slow fast}
    set work [file join $root build flow]
    file mkdir $work
    cd $work

    set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=../../flow/config.mk \
        WORK_HOME=. NUM_CORES=$cores]
    set start [clock seconds]
    if {[catch {exec {*}$make clean_all >& clean.log}]} {
        fail "flow clean failed, see [file join $work clean.log]"
    }
    if {[catch {exec {*}$make finish >& flow.log}]} {
        fail "flow failed, see [file join $work flow.log]"
    }
    set seconds [expr {[clock seconds] - $start}]

    set design reports/ihp-sg13g2/cretau_ctrl/base
    set logs logs/ihp-sg13g2/cretau_ctrl/base
    set violations [route_violations [read_text $design/5_route_drc.rpt]]
    set logged [logged_violations [read_text $logs/5_2_route.log]]
    if {$violations != $logged} {
        fail "route report lists $violations violations, the router logged $logged"
    }
    set slack [corner_slack [read_text $design/6_corner_slack.rpt] $corners]
    foreach corner $corners {
        puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner \
            [dict get $slack $corner setup] [dict get $slack $corner hold]]
    }
    puts "flow time: $seconds s on $cores cores"
    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.4f" [worst $slack $corners setup]]
    puts [format "hold_slack_ns = %.4f" [worst $slack $corners hold]]
}
