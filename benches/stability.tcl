#!/usr/bin/env tclsh
# Loop stability of every OTA in the filter, differential and common mode, in both bands at the codes
# that the controller writes after the bench's own count, and of the V-to-I loop
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl calibration.tcl]
source [file join $here .. tcl measure.tcl]

namespace eval stability {
    variable root [file dirname $::here]
    # biquad instances of the filter and the OTAs in each
    variable biquads {xq1 xq2 xq3}
    variable otas {xa1 xa2}
    # label and band input of each band
    variable bands {4m 0 1m 1}
    # AC sweeps about half a decade beyond the crossovers seen at tt, slow and fast in both bands at
    # the written codes (diff 66 to 230 MHz, cm 10.3 to 16.6 MHz, vi 0.12 to 0.22 MHz). Each sweep
    # begins with an operating point, which costs far more than its points, and 10 points a decade
    # moved no margin at tt by more than 0.25 deg against 20.
    variable sweeps {
        ota {ac dec 10 3meg 1g}
        vi {ac dec 10 30k 1.5meg}
    }
}

# Lines of a netlist with the continuation lines joined
proc stability::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Each OTA with a second break, between its output stage's resistor and its pin. The OTA senses its
# common mode at the pins, so only a break inside it opens the common-mode loop.
proc stability::ota_copy {} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set files [list $::env(SIGNOFF_NETLIST)]
    } else {
        set files [glob [file join $root build xschem ota_*.spice]]
    }
    set text {}
    foreach path $files {
        set in [open $path]
        append text [read $in] \n
        close $in
    }
    set out {}
    set body {}
    set name {}
    foreach line [joined $text] {
        if {[regexp -nocase {^\.subckt\s+(ota_\w+)\s+(.*)$} $line -> name ports]} {
            set body {}
            continue
        }
        if {$name eq {}} continue
        if {![regexp -nocase {^\.ends} $line]} {
            lappend body $line
            continue
        }
        set drains {}
        foreach element $body {
            if {[regexp -nocase {^x\S*\s+(\S+)\s+\S+\s+\S+\s+\S+\s+sg13_[lh]v_[np]mos} $element -> drain]} {
                lappend drains $drain
            }
        }
        set extra {}
        foreach side {p n} pin [lrange $ports 2 3] {
            set hits [lsearch -all -regexp $body "(?i)^\[xr\]\\S*\\s+(\\S+\\s+$pin|$pin\\s+\\S+)\\s.*rppd"]
            set hits [lmap k $hits {
                lassign [lrange [regexp -all -inline {\S+} [lindex $body $k]] 1 2] a b
                expr {($a eq $pin && $b in $drains) || ($b eq $pin && $a in $drains) ? $k : [continue]}
            }]
            if {[llength $hits] != 1} {
                error "$name: [llength $hits] resistors between an output stage and pin $pin"
            }
            set k [lindex $hits 0]
            set fields [regexp -all -inline {\S+} [lindex $body $k]]
            set at [expr {[lindex $fields 1] eq $pin ? 1 : 2}]
            lset body $k [join [lreplace $fields $at $at drive_$side]]
            lappend extra "vbreak_$side drive_$side $pin dc 0 ac 0" "iinject_$side 0 $pin dc 0 ac 0"
        }
        lappend out ".subckt ${name}_break $ports" {*}$body {*}$extra .ends
        set name {}
    }
    if {$out eq {}} {
        error "no OTA subcircuit in [join $files]"
    }
    return [join $out \n]
}

# The biquads with each OTA's outputs on nodes of their own, joined to their nets by 0 V sources
# in series with the pins, and the OTAs taken from their copies with the common-mode breaks
proc stability::break_copy {} {
    variable otas
    set text [bench::project_file spice/biquad.spice]
    set out {}
    set found {}
    set subckt {}
    foreach line [joined $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set subckt $name
        }
        set pattern {^(xa[12])\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$}
        if {![regexp -nocase $pattern $line -> ota inp inn outp outn rest]} {
            lappend out $line
            continue
        }
        set ota [string tolower $ota]
        lappend found $subckt.$ota
        lappend out "$ota $inp $inn ${ota}_outp ${ota}_outn [lrange $rest 0 end-1] [lindex $rest end]_break" \
            "vbreak_${ota}_p ${ota}_outp $outp dc 0 ac 0" \
            "vbreak_${ota}_n ${ota}_outn $outn dc 0 ac 0" \
            "iinject_${ota}_p 0 $outp dc 0 ac 0" \
            "iinject_${ota}_n 0 $outn dc 0 ac 0"
    }
    foreach subckt {biquad1 biquad2 biquad3} {
        foreach ota $otas {
            if {[llength [lsearch -all -exact $found $subckt.$ota]] != 1} {
                error "no single $ota line in $subckt of spice/biquad.spice"
            }
        }
    }
    return [join $out \n]
}

# The levels above the leaf cells, with files swapped for copies by name
proc stability::levels {copies} {
    variable root
    set folder [file join $root benches common]
    set text [bench::project_file benches/common/levels.spice]
    set lines {}
    set swapped {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set path [file normalize [file join $folder $path]]
            set name [file tail $path]
            if {[dict exists $copies $name]} {
                set path [dict get $copies $name]
                lappend swapped $name
            }
            set line ".include $path"
        }
        lappend lines $line
    }
    if {[lsort $swapped] ne [lsort [dict keys $copies]]} {
        error "levels.spice includes [join $swapped {, }] for copies of [join [dict keys $copies] {, }]"
    }
    return [join $lines \n]
}

# Filter, front end and bias at a code set and band, for a solver (klu or sparse). With a copy of the
# biquads the loops are broken.
proc stability::circuit {biquads codes band solver} {
    variable root
    set copies [dict create]
    if {$biquads ne {}} {
        dict set copies biquad.spice $biquads
    }
    set preamble [bench::preamble]
    set line ".include [file join $root benches common levels.spice]"
    set at [string first $line $preamble]
    if {$at < 0} {
        error "no levels include in the preamble"
    }
    set preamble [string replace $preamble $at [expr {$at + [string length $line] - 1}] [levels $copies]]

    return [join [list "Cretau loop stability" $preamble \
        [bench::project_file benches/common/cretau_ports.spice] \
        [calibration::params $codes $band] \
        [bench::project_file benches/common/codeset.spice] {
vsup vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iref vdd ibias {ibias}
vcal_en cal_en 0 0
vcal_rst cal_rst 0 0
vip ip 0 {2*vref/3}
vin in 0 {2*vref/3}
rip ip inp 100
rin in inn 100
cop outp 0 2p
con outn 0 2p} \
        "* 1 Tohm from every node: the idle band's resistor strings float between off switches, and KLU" \
        "* found the seeded matrix singular at slow without it" \
        ".options $solver rshunt=1e12"] \n]
}

# The front end alone on the bias block, enabled and held in reset. The drawn block brings its
# feedback node and the amplifier's input out to pins, so the V-to-I loop opens between them.
proc stability::vi_circuit {broken} {
    return [join [list "Cretau V-to-I loop" [bench::preamble] {
vsup vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iref vdd ibias {ibias}
* bias outputs of the absent OTAs tied off at their rail
xbias ibias 0 0 0 0 0 0 ib7 0 vdd 0 bias
vcal_en cal_en 0 {vdd}
vcal_rst cal_rst 0 {vdd}
xcal vref ib7 cal_en cal_rst cmp vcm vfb fb vdd 0 calfe
ccm vcm 0 50f} \
        [expr {$broken ? "vbreak_vi vfb fb dc 0 ac 0\niinject_vi 0 fb dc 0 ac 0" : "vjoin_vi vfb fb 0"}] \
        ".options klu rshunt=1e12"] \n]
}

# Integrator nodes at the filter's common mode
proc stability::common_mode {} {
    variable biquads
    set nodes {outp outn xdut.vcm xdut.xfilter.m1p xdut.xfilter.m1n xdut.xfilter.m2p xdut.xfilter.m2n}
    foreach biquad $biquads {
        foreach node {x1p x1n v1p v1n x2p x2n} {
            lappend nodes xdut.xfilter.$biquad.$node
        }
    }
    set lines {}
    foreach node $nodes {
        lappend lines ".nodeset v($node)=[bench::common_mode]"
    }
    return [join $lines \n]
}

# Node voltages of an ascii raw file with one point, without the devices' internal nodes
proc stability::operating_point {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set variables [string first "\nVariables:\n" $text]
    set values [string first "\nValues:\n" $text]
    if {![regexp {No\. Points:\s+1\s} $text] || $variables < 0 || $values < $variables} {
        error "$path holds no single operating point"
    }
    set names [regexp -all -inline {\S+} [string range $text $variables+12 $values]]
    set numbers [lrange [regexp -all -inline {\S+} [string range $text $values+9 end]] 1 end]
    if {[llength $names] != 3 * [llength $numbers]} {
        error "$path: [llength $numbers] values for [expr {[llength $names] / 3}] variables"
    }
    set voltages [dict create]
    foreach {index name type} $names value $numbers {
        if {$type ne "voltage" || [string first # $name] >= 0} continue
        if {![regexp {^v\((.+)\)$} $name -> node] || ![string is double -strict $value]} {
            error "$path: $name = $value"
        }
        dict set voltages $node $value
    }
    return $voltages
}

# Control lines of one double injection into each loop of a group: a voltage pass, then a current
# pass, then each loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) written as |T| in dB and its phase in
# degrees. A loop is {table sources phase}, its sources {voltage source, current source, node on the
# loop's output side ...} and phase that of the n side.
proc stability::injection {sweep loops} {
    set lines {}
    set computed {}
    set k 0
    foreach {table sources phase} $loops {
        set voltage {}
        set current {}
        set first 1
        foreach {vsource isource anode} $sources {
            set angle [expr {$first ? 0 : $phase}]
            lappend lines "alter @$vsource\[acmag\] = 1" "alter @$vsource\[acphase\] = $angle"
            if {!$first} {
                lappend voltage [expr {$phase == 180 ? "-" : "+"}]
                lappend current [expr {$phase == 180 ? "-" : "+"}]
            }
            lappend voltage "v($anode)"
            lappend current "i($vsource)"
            set first 0
        }
        # the injected total is 2 in both the differential and the common-mode sum
        set total [expr {[llength $sources] == 3 ? 1 : 2}]
        lappend computed $k $table $sources $phase [join $voltage] [join $current] $total
        incr k
    }
    lappend lines $sweep
    foreach {k table sources phase voltage current total} $computed {
        lappend lines "let va_$k = $voltage" "let tv_$k = -va_$k / (va_$k - $total)"
    }
    lappend lines "set voltage_plot = \$curplot"
    foreach {k table sources phase voltage current total} $computed {
        set first 1
        foreach {vsource isource anode} $sources {
            lappend lines "alter @$vsource\[acmag\] = 0" "alter @$isource\[acmag\] = 1" \
                "alter @$isource\[acphase\] = [expr {$first ? 0 : $phase}]"
            set first 0
        }
    }
    lappend lines $sweep "set wr_singlescale"
    foreach {k table sources phase voltage current total} $computed {
        lappend lines "let ia_$k = $current" "let ti_$k = -ia_$k / (ia_$k + $total)" \
            "let t_$k = ({\$voltage_plot}.tv_$k * ti_$k - 1) / ({\$voltage_plot}.tv_$k + ti_$k + 2)" \
            "let tdb_$k = db(t_$k)" "let tph_$k = 180 / pi * cph(t_$k)" "wrdata $table tdb_$k tph_$k"
        foreach {vsource isource anode} $sources {
            lappend lines "alter @$isource\[acmag\] = 0"
        }
    }
    lappend lines "destroy all"
    return [join $lines \n]
}

# Every group of loops injected together: its sweep, then kind, name, sources and phase of each loop.
# An OTA's differential and common-mode loops share their two sweeps. The circuit is symmetric, so
# the common-mode injection moves no difference and the differential one no sum, and each loop
# reads only its own half.
proc stability::loops {} {
    variable biquads
    variable otas
    variable sweeps
    set groups {}
    foreach biquad $biquads {
        foreach ota $otas {
            set path xdut.xfilter.$biquad
            set pins {}
            set inside {}
            foreach side {p n} {
                lappend pins v.$path.vbreak_${ota}_$side i.$path.iinject_${ota}_$side $path.${ota}_out$side
                lappend inside v.$path.$ota.vbreak_$side i.$path.$ota.iinject_$side $path.$ota.drive_$side
            }
            set name [string range $biquad 1 end]_$ota
            lappend groups [dict get $sweeps ota] [list diff $name $pins 180 cm $name $inside 0]
        }
    }
    return $groups
}

# Operating points of a deck's circuit as .nodeset lines, one set for each case {name alter}, each
# solved after its alter lines. The kit devices' own nodes (rppd's thermal node, the MIM's plate) are
# left out: they follow their terminals, and every nodeset costs a pass over the matrix in each
# iteration.
proc stability::seed {dir name circuit cases} {
    set deck [list $circuit .control "set num_threads=1" "set filetype=ascii"]
    foreach {case alter} $cases {
        if {$alter ne {}} {
            lappend deck $alter
        }
        lappend deck op "write ${name}_$case.raw" "destroy all"
    }
    lappend deck .endc .end
    bench::ngspice $dir $name [join $deck \n]
    set sets {}
    foreach {case alter} $cases {
        set nodeset {}
        dict for {node value} [operating_point [file join $dir ${name}_$case.raw]] {
            if {![regexp {\.(dt|\d+)$} $node]} {
                lappend nodeset ".nodeset v($node)=$value"
            }
        }
        lappend sets $case [join $nodeset \n]
    }
    return $sets
}

# Every loop of the filter in one band, in the copy with the breaks. Returns kind, band label, name
# and table of each loop.
proc stability::filter_loops {dir label copy nodeset codes band} {
    set deck [list [circuit $copy $codes $band klu] $nodeset .control "set num_threads=1"]
    set saved {}
    foreach {sweep group} [loops] {
        foreach {kind loop sources phase} $group {
            foreach {vsource isource anode} $sources {
                lappend saved "v($anode)" "i($vsource)"
            }
        }
    }
    lappend deck "save [lsort -unique $saved]"
    set tables {}
    foreach {sweep group} [loops] {
        set loops {}
        foreach {kind loop sources phase} $group {
            set table [file join $dir ${kind}_${label}_$loop.txt]
            file delete $table
            lappend loops $table $sources $phase
            lappend tables $kind $label $loop $table
            lappend deck "* $kind loop $loop"
        }
        lappend deck [injection $sweep $loops]
    }
    lappend deck .endc .end
    bench::ngspice $dir loops_$label [join $deck \n]
    return $tables
}

proc stability::band_name {label} {
    return "[string range $label 0 end-1] MHz band"
}

# Seconds since the time in the caller's variable, which moves to now
proc stability::since {name} {
    upvar 1 $name time
    set now [clock milliseconds]
    set seconds [expr {($now - $time) / 1000.0}]
    set time $now
    return $seconds
}

proc stability::run {dir} {
    variable sweeps
    variable bands
    set time [clock milliseconds]
    set count [calibration::count $dir]
    set times [list count [since time]]
    puts stderr "count [dict get $count count], cal_fail [dict get $count fail]"
    if {[dict get $count fail]} {
        puts stderr "cal_fail is set: the controller keeps its nominal codes, and the loops are measured at them"
    }
    foreach {label band} $bands {
        puts stderr "codes written, [band_name $label]: [dict get $count written_$label]"
    }

    set copy [file join $dir biquad_breaks.spice]
    set out [open $copy w]
    puts $out [ota_copy]
    puts $out [break_copy]
    close $out

    # plain circuit first, its operating point in each band seeds the one with the breaks. The
    # code drivers' nodes swing rail to rail between the bands' codes, so each band gets its own.
    # With KLU the 1 MHz band's operating point failed gmin and source stepping at slow, after the
    # alter or in a deck of its own; Sparse 1.3 converges in both bands at tt, slow and fast.
    set supply [bench::corner vdd 1.2]
    set cases {}
    foreach {label band} $bands {
        set alter [calibration::alter [dict get $count written_$label] $band $supply]
        lappend cases $label [expr {$cases eq {} ? {} : $alter}]
    }
    lassign $bands label band
    set circuit [join [list [circuit {} [dict get $count written_$label] $band sparse] [common_mode]] \n]
    set nodesets [seed $dir op $circuit $cases]
    lappend times "operating points" [since time]

    set tables {}
    foreach {label band} $bands {
        lappend tables {*}[filter_loops $dir $label $copy [dict get $nodesets $label] \
            [dict get $count written_$label] $band]
        lappend times "loops in the [band_name $label]" [since time]
    }

    # the V-to-I loop in a deck of its own, seeded the same way
    set nodeset [dict get [seed $dir vi_op [vi_circuit 0] {vi {}}] vi]
    set table [file join $dir vi_vi.txt]
    file delete $table
    set sources {vbreak_vi iinject_vi vfb}
    set deck [list [vi_circuit 1] $nodeset .control "set num_threads=1" \
        "save v(vfb) i(vbreak_vi)" "* vi loop vi" [injection [dict get $sweeps vi] [list $table $sources 0]] .endc .end]
    bench::ngspice $dir vi_loops [join $deck \n]
    lappend tables vi {} vi $table
    lappend times "V-to-I loop" [since time]
    return [list $tables $times]
}

if {[catch {
    set dir [bench::folder stability]
    lassign [stability::run $dir] tables times
    set margins {}
    foreach {kind label name table} $tables {
        lassign [measure::loop_margin $table] crossing margin
        lappend margins $kind $label $name $crossing $margin
    }
} message]} {
    puts stderr "stability: $message"
    exit 1
}
foreach {kind label name crossing margin} $margins {
    bench::figure pm_${kind}_deg $margin %.2f
    if {$kind eq "vi"} {
        set loop "V-to-I loop"
    } else {
        lassign [split $name _] biquad ota
        set loop "[stability::band_name $label], biquad $biquad, $ota"
    }
    puts stderr [format "%-4s %-27s crossover %8.3g MHz, margin %6.2f deg" $kind $loop [expr {$crossing / 1e6}] $margin]
}
puts stderr "wall time: [join [lmap {part seconds} $times {format "%s %.0f s" $part $seconds}] {, }]"
