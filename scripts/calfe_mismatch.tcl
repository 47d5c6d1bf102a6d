#!/usr/bin/env tclsh
# Front-end mismatch at tt: one deck a seed, count spread from the comparator trip voltage over the ramp current
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set samples [expr {[llength $argv] > 0 ? [lindex $argv 0] : 50}]
set first [expr {[llength $argv] > 1 ? [lindex $argv 1] : 1}]
set work [file join $root build calfe_mismatch]
file mkdir $work
set ::env(PDK) ihp-sg13g2
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $work .spiceinit]

set cells {}
foreach cell {ures ucap calfe_vi calfe_ramp calfe_div calfe_cmp} {
    lappend cells ".include [file join $root build xschem $cell.spice]"
}

proc deck {seed} {
    global models kit cells
    return [join [list "calfe mismatch sample $seed" \
        ".lib $models/cornerMOSlv.lib mos_tt_mismatch" \
        ".lib $models/cornerMOShv.lib mos_tt_mismatch" \
        ".lib $models/cornerRES.lib res_typ_mismatch" \
        ".lib $models/cornerCAP.lib cap_typ_mismatch" \
        ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        {*}$cells \
        ".option seed=$seed method=gear reltol=1e-4" \
        ".temp 27" \
        ".param vdd=1.2 vref=0.6 ibias=10u" \
        "" \
        "* front end as calfe.spice wires it, the ramp node held by a source, then swept by 1 mV/us through the threshold" \
        "vsup vdd 0 {vdd}" \
        "vrefsrc vrefs 0 {vref}" \
        "rref vrefs vref 1k" \
        "iib ib 0 {ibias}" \
        "ven cal_en 0 {vdd}" \
        "vrst cal_rst 0 0" \
        "xvi vref ib cal_en vfb vfb g pb nb en_b vdd 0 calfe_vi" \
        "xramp g vref nb cal_rst ramp vdd 0 calfe_ramp" \
        "xdiv vref vth vcm 0 calfe_div" \
        "xcmp ramp vth pb en_b cmp vdd 0 calfe_cmp" \
        "vramp ramp 0 pwl(0 0.2 1u 0.2 1.001u 0.386 17u 0.402)" \
        "" \
        "* the V-to-I loop has a second state with the mirror in triode: start near the first" \
        ".nodeset v(g)=0.7 v(vfb)=0.6" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let offset_mv = 1000 * (v(vfb) - v(vref))" \
        "let iramp_ua = 1e6 * i(vramp)" \
        "let vth_v = v(vth)" \
        "print offset_mv iramp_ua vth_v" \
        "tran 20n 17u 0 50n" \
        "meas tran t_trip when v(cmp)=0.6 rise=1" \
        "let trip_v = 0.386 + (t_trip - 1.001e-6) * 1e3" \
        "print trip_v" \
        ".endc" \
        ".end"] \n]
}

# runs
set names {offset_mv iramp_ua vth_v trip_v}
foreach name $names {set values($name) {}}
for {set seed $first} {$seed < $first + $samples} {incr seed} {
    set file [file join $work sample_$seed.sp]
    set out [open $file w]
    puts $out [deck $seed]
    close $out
    set logfile [file rootname $file].log
    if {[catch {exec timeout 300 ngspice -b $file > $logfile 2>@1}]} {
        puts stderr "ngspice failed on sample $seed, see $logfile"
        exit 1
    }
    set in [open $logfile]
    set log [read $in]
    close $in
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            puts stderr "sample $seed printed no $name"
            exit 1
        }
        lappend values($name) $value
    }
    lappend values(count) [expr {[lindex $values(trip_v) end] / [lindex $values(iramp_ua) end]}]
}

# spread
foreach name {offset_mv iramp_ua vth_v trip_v} {
    lassign [measure::spread $values($name)] mean sigma
    puts [format "%-10s mean %.5g  sigma %.4g" $name $mean $sigma]
}
lassign [measure::spread $values(count)] mean sigma
set pct [expr {100.0 * $sigma / $mean}]
puts [format "samples = %d" $samples]
puts [format "count_sigma_pct = %.3f" $pct]
puts [format "count_3sigma_pct = %.3f" [expr {3 * $pct}]]
