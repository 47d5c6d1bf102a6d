#!/usr/bin/env tclsh
# Controller testbench in Icarus with the model around it, prints failures = N

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_folder {root} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build work ctrl]
    }
    file mkdir $folder
    return [file normalize $folder]
}

proc tool {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr $message
    exit 1
}

# Compile and run one bench, return its output
proc icarus_run {root folder name sources {plusargs {}}} {
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete -force $image $log
    set command [list [tool IVERILOG iverilog] -g2012 -Wall -I [file join $root rtl] \
        -I [file join $root model] -o $image]
    foreach source $sources {
        lappend command [file join $root $source]
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        fail "$name: compile failed: $message"
    }
    if {![file exists $image]} {
        fail "$name: compiler wrote no $image"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec [tool VVP vvp] -n $image {*}$plusargs 2>@1} output]
    cd $here
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "$name: simulation failed, see $log: [lindex [split $output \n] end]"
    }
    return $output
}

# Last "NAME = integer" line of the output
proc figure {output name} {
    set value ""
    foreach line [split $output \n] {
        if {[regexp "^\\s*$name = (\\d+)\\s*\$" $line -> number]} {
            set value $number
        }
    }
    if {$value eq ""} {
        fail "no line '$name = N' in the simulator's output"
    }
    return $value
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set folder [run_folder $root]
    # the model around the controller, with the parameters of the typical corner
    set output [icarus_run $root $folder tb_cretau_ctrl \
        {tests/ctrl/tb_cretau_ctrl.sv rtl/cretau_ctrl.sv model/calfe_model.sv model/biquad_model.sv
         model/filter_model.sv} [list +params=[file join $root model params tt.params]]]
    set failures [figure $output failures]
    if {[figure $output checks] == 0} {
        fail "the bench ran no checks"
    }
    puts "failures = $failures"
}
