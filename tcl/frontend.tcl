# Front-end decks shared by the ramp and model benches
package provide cretau::frontend 1.0
source [file join [file dirname [file normalize [info script]]] bench.tcl]
namespace eval frontend {}

# Models, corner and the front end: sign-off's, or the typical schematic while designing
proc frontend::netlist {} {
    set root $bench::root
    set lines {}
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        lappend lines [bench::read_text $::env(SIGNOFF_HEADER)] ".include $::env(SIGNOFF_NETLIST)"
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

# One ures at mid-string bias and one ucap at mid-ramp bias, its current taken at the bottom plate so
# that the top plate's fringe to the substrate stays out, as {ru ohm cu farad}; the corner's
# models, or the kit's typical sections at 27 C, which the ramp row's definition asks for as its reference
proc frontend::unit_rc {dir name typical} {
    set root $bench::root
    set lines [list "Unit R and C" ]
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header [bench::read_text $::env(SIGNOFF_HEADER)]
    } else {
        set header [join [lrange [split [netlist] \n] 0 5] \n]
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
xcu cut cub 0 ucap
vcu cut 0 dc 0.2 ac 1
vcub cub 0 0
.control
set num_threads=1
op
let ru_ohm = 0.003 / i(vrum)
echo "ru_ohm = $&ru_ohm"
ac lin 1 1meg 1meg
let cu_f = imag(i(vcub)) / (2 * pi * 1e6)
echo "cu_f = $&cu_f"
.endc
.end}
    set values [bench::values [bench::ngspice $dir $name [join $lines \n]]]
    foreach key {ru_ohm cu_f} {
        if {![dict exists $values $key] || !([dict get $values $key] > 0)} {
            error "no $key from $name"
        }
    }
    return [dict create ru [dict get $values ru_ohm] cu [dict get $values cu_f]]
}

# The front end with 30 mVpp of 32 MHz on vdd, its controls through kit buffers on that
# supply and cmp into a kit flip-flop; probes and lines add saved vectors and control lines
proc frontend::ramp_deck {title enable release stop half {probes {}} {lines {}}} {
    set saved [join [concat {v(cal_rst) v(cmp) v(xdut.ramp) v(vdd)} $probes]]
    set deck [list $title [netlist] [subst -nocommands {
vsup vdd 0 dc {vdd} sin({vdd} 0.015 32meg)
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iib ib 0 {ibias}
ven en_logic 0 $enable
vrst rst_logic 0 $release
xbuf_en cal_en en_logic vdd 0 sg13g2_buf_1
xbuf_rst cal_rst rst_logic vdd 0 sg13g2_buf_1
xdut vref ib cal_en cal_rst cmp vcm vfb vfb vdd 0 calfe
xload q qn 0 cmp vdd vdd 0 sg13g2_dfrbp_1
.options reltol=1e-4 klu
.control
set num_threads=1
save $saved
tran 1n $stop 0 2n
meas tran t_release when v(cal_rst)=$half fall=last
meas tran t_cmp when v(cmp)=$half rise=last
meas tran t_low when v(xdut.ramp)=0.1 rise=last
meas tran t_high when v(xdut.ramp)=0.3 rise=last
let ramp_us = (t_cmp - t_release) * 1e6
let slope_v_us = 0.2 / (t_high - t_low) / 1e6
echo "ramp_us = \$&ramp_us"
echo "slope_v_us = \$&slope_v_us"}]]
    lappend deck {*}$lines .endc .end
    return [join $deck \n]
}
