# Writing and running ngspice decks from the command benches
package provide cretau::bench 1.0
namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Run folder: the sign-off's, or one of our own while designing
proc bench::folder {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build work $name]
    }
    file mkdir $dir
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $kit [file join $dir .spiceinit]
    set ::env(PDK) ihp-sg13g2
    return $dir
}

# Corner value from the environment, with the typical one while designing
proc bench::corner {name default} {
    set key SIGNOFF_[string toupper $name]
    if {[info exists ::env($key)] && $::env($key) ne ""} {
        return $::env($key)
    }
    return $default
}

# Header and cells, the temperature may be overridden; with the levels above them
proc bench::preamble {{temperature {}}} {
    variable root
    set lines [list [header $temperature]]
    lappend lines ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    lappend lines ".include [file join $root benches common levels.spice]"
    return [join $lines \n]
}

proc bench::header {{temperature {}}} {
    variable root
    set lines {}
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header [read_text $::env(SIGNOFF_HEADER)]
        if {$temperature ne {}} {
            if {![regsub -line {^\.temp .*$} $header ".temp $temperature" header]} {
                error "no .temp line in $::env(SIGNOFF_HEADER)"
            }
        }
        lappend lines $header ".include $::env(SIGNOFF_NETLIST)"
    } else {
        # designing: typical models and the cells straight from the build
        set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        lappend lines ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerMOShv.lib mos_tt" \
            ".lib $models/cornerRES.lib res_typ" ".lib $models/cornerCAP.lib cap_typ" \
            ".temp [expr {$temperature eq {} ? 27 : $temperature}]" \
            ".param vdd=1.2 vref=0.6 ibias=10e-6"
        foreach cell [glob [file join $root build xschem *.spice]] {
            if {![string match *array* [file tail $cell]]} {
                lappend lines ".include $cell"
            }
        }
    }
    return [join $lines \n]
}

proc bench::read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# A file of the project with $ROOT and $PDK_ROOT filled in
proc bench::project_file {path} {
    variable root
    return [string map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] [read_text [file join $root $path]]]
}

# The filter's common mode, 2 vref / 3 at the corner's vref, as a number for .nodeset hints: a brace
# expression in .nodeset sends ngspice into a failing gmin stepping
proc bench::common_mode {} {
    set vref [corner vref 0.6]
    if {![string is double -strict $vref] || !($vref > 0)} {
        error "vref of $vref"
    }
    return [format %.6g [expr {2.0 * $vref / 3}]]
}

# The operating-point hints of benches/common/nodeset.spice at the corner's common mode
proc bench::nodeset {} {
    set hint [common_mode]
    set lines {}
    set count 0
    foreach line [split [read_text [file join $bench::root benches common nodeset.spice]] \n] {
        if {[string match .nodeset* $line]} {
            set line [regsub -all {(v\([^)]+\))=\S+} $line "\\1=$hint"]
            incr count [regexp -all {v\(} $line]
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "no .nodeset hint in benches/common/nodeset.spice"
    }
    return [join $lines \n]
}

# Write NAME.sp, run it, return its log; a failed run is an error
proc bench::ngspice {dir name text} {
    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out $text
    close $out
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck -o $log << "" 2>@1} message]
    cd $here
    if {![file exists $log]} {
        error "ngspice left no log for $name: $message"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {$status || [regexp -line {^(Error|.*[Ee]rror:)|Simulation interrupted|no simulations run|[Tt]imestep too small} $text line]} {
        error "ngspice failed on $name ([expr {[info exists line] ? $line : $message}]), see $log"
    }
    return $text
}

# Values echoed as 'key = number' in a log
proc bench::values {log} {
    set values [dict create]
    foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $log] {
        if {[string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc bench::figure {name value {format %.3f}} {
    puts "$name = [format $format $value]"
}
