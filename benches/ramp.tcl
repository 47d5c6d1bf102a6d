#!/usr/bin/env tclsh
# Ramp time of the front end alone against its corner's unit R times C
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl frontend.tcl]

# 383 clock periods from cal_en to the release of cal_rst, as the controller gives them
set period 31.25e-9
set enable_at 1e-6
set release_at [expr {$enable_at + 383 * $period}]

# The ramp node with mirror and reset switch off, started at the threshold
proc leak_deck {supply} {
    return [join [list "Ramp node leakage" [frontend::netlist] [subst -nocommands {
vsup vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iib ib 0 {ibias}
ven en_logic 0 0
vrst rst_logic 0 0
xbuf_en cal_en en_logic vdd 0 sg13g2_buf_1
xbuf_rst cal_rst rst_logic vdd 0 sg13g2_buf_1
xdut vref ib cal_en cal_rst cmp vcm vfb vfb vdd 0 calfe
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

# Unit R times unit C
proc unit_rc {dir name typical} {
    set units [frontend::unit_rc $dir $name $typical]
    return [expr {[dict get $units ru] * [dict get $units cu]}]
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
    set controller [run $dir ramp [frontend::ramp_deck "Ramp, controller timing" $enable $release $stop [expr {$supply / 2}]] \
        {ramp_us slope_v_us}]

    # loop settled from the operating point, released after 0.5 us
    set release [format "pwl(0 %g 0.5u %g 0.5005u 0)" $supply $supply]
    set settled [run $dir ramp_settled [frontend::ramp_deck "Ramp, settled start" $supply $release 10u [expr {$supply / 2}]] {ramp_us}]

    # leakage only where its row is judged, the fast corner, or when run by hand
    set leak {}
    if {[bench::corner corner fast] eq "fast"} {
        set leak [run $dir leak [leak_deck $supply] {start_v drift_v_us}]
        set threshold [expr {2 * [bench::corner vref 0.6] / 3}]
        if {abs([dict get $leak start_v] - $threshold) > 1e-3} {
            error "leak deck started at [dict get $leak start_v] V, not at the $threshold V threshold"
        }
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
if {$leak ne {}} {
    bench::figure leak_pct [expr {100 * abs([dict get $leak drift_v_us]) / [dict get $controller slope_v_us]}] %.4f
}
