#!/usr/bin/env tclsh
# Ramp time of the front end alone against its corner's unit R times C
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl bench.tcl]

# 383 clock periods from cal_en to the release of cal_rst, as the controller gives them
set period 31.25e-9
set enable_at 1e-6
set release_at [expr {$enable_at + 383 * $period}]

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Models, corner and the front end: sign-off's, or the typical schematic while designing
proc front_end {} {
    set root $bench::root
    set lines {}
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        lappend lines [read_text $::env(SIGNOFF_HEADER)] ".include $::env(SIGNOFF_NETLIST)"
    } else {
        set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        lappend lines ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerMOShv.lib mos_tt" \
            ".lib $models/cornerRES.lib res_typ" ".lib $models/cornerCAP.lib cap_typ" \
            ".temp 27" ".param vdd=1.2 vref=0.6 ibias=10e-6"
        foreach cell {ures ucap calfe_vi calfe_ramp calfe_div calfe_cmp} {
            lappend lines ".include [file join $root build xschem $cell.spice]"
        }
        lappend lines ".include [file join $root spice calfe.spice]"
    }
    lappend lines ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    return [join $lines \n]
}

# One ures at mid-string bias and one ucap at mid-ramp bias; the corner's models, or the
# kit's typical sections at 27 C, which the row's definition asks for as its reference
proc unit_rc {dir name typical} {
    set root $bench::root
    set lines [list "Unit R and C" ]
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header [read_text $::env(SIGNOFF_HEADER)]
    } else {
        set header [join [lrange [split [front_end] \n] 0 5] \n]
    }
    if {$typical} {
        foreach {pattern replacement} {
            {(cornerRES\.lib) res_\w+} {\1 res_typ}
            {(cornerCAP\.lib) cap_\w+} {\1 cap_typ}
            {^\.temp .*$} {.temp 27}
        } {
            if {![regsub -line -all $pattern $header $replacement header]} {
                error "no line for $pattern in the header"
            }
        }
    }
    lappend lines $header
    foreach cell {ures ucap} {
        lappend lines ".include [file join $root build xschem $cell.spice]"
    }
    lappend lines {
xru rup rum 0 ures
vrup rup 0 0.303
vrum rum 0 0.3
xcu cut 0 0 ucap
vcu cut 0 dc 0.2 ac 1
.control
set num_threads=1
op
let ru_ohm = 0.003 / i(vrum)
echo "ru_ohm = $&ru_ohm"
ac lin 1 1meg 1meg
let cu_f = imag(-i(vcu)) / (2 * pi * 1e6)
echo "cu_f = $&cu_f"
.endc
.end}
    set values [bench::values [bench::ngspice $dir $name [join $lines \n]]]
    foreach key {ru_ohm cu_f} {
        if {![dict exists $values $key] || !([dict get $values $key] > 0)} {
            error "no $key from $name"
        }
    }
    return [expr {[dict get $values ru_ohm] * [dict get $values cu_f]}]
}

# The front end with 30 mVpp of 32 MHz on vdd, its controls through kit buffers on that
# supply and cmp into a kit flip-flop
proc ramp_deck {title enable release stop half} {
    return [join [list $title [front_end] [subst -nocommands {
vsup vdd 0 dc {vdd} sin({vdd} 0.015 32meg)
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iib ib 0 {ibias}
ven en_logic 0 $enable
vrst rst_logic 0 $release
xbuf_en cal_en en_logic vdd 0 sg13g2_buf_1
xbuf_rst cal_rst rst_logic vdd 0 sg13g2_buf_1
xdut vref ib cal_en cal_rst cmp vcm vdd 0 calfe
xload q qn 0 cmp vdd vdd 0 sg13g2_dfrbp_1
.options reltol=1e-4 klu
.control
set num_threads=1
save v(cal_rst) v(cmp) v(xdut.ramp) v(vdd)
tran 1n $stop 0 2n
meas tran t_release when v(cal_rst)=$half fall=last
meas tran t_cmp when v(cmp)=$half rise=last
meas tran t_low when v(xdut.ramp)=0.1 rise=last
meas tran t_high when v(xdut.ramp)=0.3 rise=last
let ramp_us = (t_cmp - t_release) * 1e6
let slope_v_us = 0.2 / (t_high - t_low) / 1e6
echo "ramp_us = \$&ramp_us"
echo "slope_v_us = \$&slope_v_us"
.endc
.end}]] \n]
}

# The ramp node with mirror and reset switch off, started at the threshold
proc leak_deck {supply} {
    return [join [list "Ramp node leakage" [front_end] [subst -nocommands {
vsup vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iib ib 0 {ibias}
ven en_logic 0 0
vrst rst_logic 0 0
xbuf_en cal_en en_logic vdd 0 sg13g2_buf_1
xbuf_rst cal_rst rst_logic vdd 0 sg13g2_buf_1
xdut vref ib cal_en cal_rst cmp vcm vdd 0 calfe
.ic v(xdut.ramp)={2*vref/3}
* Hint the controls' idle levels: without them the operating point failed at tt, and the transient
* op that took over dropped the .ic and left the ramp at 56 mV
.nodeset v(xdut.g)=$supply v(xdut.pb)=$supply v(xdut.en_b)=$supply v(xdut.nb)=0
.options reltol=1e-5 klu
.control
set num_threads=1
save v(xdut.ramp)
tran 10n 4u 0 20n
meas tran v_start find v(xdut.ramp) at=1u
meas tran v_end find v(xdut.ramp) at=4u
let drift_v_us = (v_end - v_start) / 3
echo "start_v = \$&v_start"
echo "drift_v_us = \$&drift_v_us"
.endc
.end}]] \n]
}

proc run {dir name text keys} {
    set values [bench::values [bench::ngspice $dir $name $text]]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "no $key from $name"
        }
    }
    return $values
}

if {[catch {
    set dir [bench::folder ramp]
    set supply [bench::corner vdd 1.2]
    set rc_corner [unit_rc $dir unit_corner 0]
    set rc_typical [unit_rc $dir unit_typical 1]

    # cold start with the controller's timing
    set enable [format "pwl(0 0 %g 0 %g %g)" $enable_at [expr {$enable_at + 0.5e-9}] $supply]
    set release [format "pwl(0 %g %g %g %g 0)" $supply $release_at $supply [expr {$release_at + 0.5e-9}]]
    set stop [expr {$release_at + 9.5e-6}]
    set controller [run $dir ramp [ramp_deck "Ramp, controller timing" $enable $release $stop [expr {$supply / 2}]] \
        {ramp_us slope_v_us}]

    # loop settled from the operating point, released after 0.5 us
    set release [format "pwl(0 %g 0.5u %g 0.5005u 0)" $supply $supply]
    set settled [run $dir ramp_settled [ramp_deck "Ramp, settled start" $supply $release 10u [expr {$supply / 2}]] {ramp_us}]

    set leak [run $dir leak [leak_deck $supply] {start_v drift_v_us}]
    set threshold [expr {2 * [bench::corner vref 0.6] / 3}]
    if {abs([dict get $leak start_v] - $threshold) > 1e-3} {
        error "leak deck started at [dict get $leak start_v] V, not at the $threshold V threshold"
    }
} message]} {
    puts stderr "ramp: $message"
    exit 1
}

set ramp_us [dict get $controller ramp_us]
set settled_us [dict get $settled ramp_us]
bench::figure ramp_us $ramp_us %.4f
bench::figure settled_ramp_us $settled_us %.4f
bench::figure rc_ratio [expr {$rc_corner / $rc_typical}] %.4f
bench::figure tracking_error_pct [expr {100 * ($ramp_us / 6.25 * $rc_typical / $rc_corner - 1)}]
bench::figure settle_shift_pct [expr {100 * ($ramp_us / $settled_us - 1)}]
bench::figure leak_pct [expr {100 * abs([dict get $leak drift_v_us]) / [dict get $controller slope_v_us]}] %.4f
