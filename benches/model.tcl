#!/usr/bin/env tclsh
# Real-number model against the transistors at the same corner
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl calibration.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl frontend.tcl]
source [file join $here .. tcl blocks.tcl]

namespace eval model {
    variable frequency 1e6
    variable cells {carray 7 carray_half 7 carray_eighth 7 carray_lead 5 carray_cross 5}
    # unit counts of Ra = Rb = Rc and of Rd, and the Cz array, in each biquad
    variable biquads {1 {12 7 carray_half} 2 {9 13 carray_half} 3 {9 45 carray_eighth}}
    # OTA loads a side, as in the open-loop deck: the output integrator's resistors to the
    # virtual grounds and its capacitance
    variable loads {1 {2.88e3 1.02e-12} 2 {3.17e3 1.02e-12} 3 {7.01e3 3.02e-12}}
    # front end as designed: R_t and C_t in units, mirror divide-down
    variable design {rt_units 200 ct_units 89 mirror_ratio 10}
    variable source_resistance 100
    variable required {count cal_fail done_us fc_4m_hz fc_1m_hz error_4m_pct error_1m_pct ripple_4m_db
        ripple_1m_db atten_4m_db fc_uncal_4m_hz fc_uncal_1m_hz error_uncal_4m_pct error_uncal_1m_pct im3_dbc}
    variable times {}
}

# Run a script in the caller's scope and note its time
proc model::timed {label script} {
    variable times
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    lappend times $label [expr {([clock milliseconds] - $start) / 1000.0}]
    return $result
}

# Values of a log, each key present
proc model::values {log keys} {
    set values [bench::values $log]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "no $key in the log"
        }
    }
    return $values
}

# Capacitor array instances: code 0, each bit alone and the full code
proc model::cases {bits} {
    set cases [list off 0]
    for {set k 0} {$k < $bits} {incr k} {
        lappend cases bit$k [expr {1 << $k}]
    }
    lappend cases full [expr {(1 << $bits) - 1}]
    return $cases
}

# Resistor arrays from 0.5 V into 0.4 V, one subband on; capacitor arrays with top and vg at 0.4 V,
# through admittance with the top driven, then the vg side with vg driven
proc model::arrays_deck {} {
    variable cells
    variable frequency
    set deck [list "Arrays for the model" [bench::preamble] "von on 0 {vdd}" "voff off 0 0"]
    set resistors {}
    foreach n {7 9 12 13 45} {
        foreach band {4m 1m} gates {{on off} {off on}} {
            set id r${n}_$band
            lappend resistors $id
            lappend deck "vt_$id t_$id 0 dc 0.5 ac 0" "vg_$id g_$id 0 dc 0.4 ac 0" \
                "x_$id t_$id g_$id $gates 0 rarray_$n"
        }
    }
    set capacitors {}
    foreach {cell bits} $cells {
        foreach {case code} [cases $bits] {
            set id ${cell}_$case
            lappend capacitors $id
            set gates {}
            set complements {}
            for {set k 0} {$k < $bits} {incr k} {
                lappend gates [expr {($code >> $k) & 1 ? "on" : "off"}]
                lappend complements [expr {($code >> $k) & 1 ? "off" : "on"}]
            }
            lappend deck "vt_$id t_$id 0 dc 0.4 ac 1" "vg_$id g_$id 0 dc 0.4 ac 0" \
                "x_$id t_$id g_$id [join $gates] [join $complements] 0 $cell"
        }
    }
    lappend deck .control "set num_threads=1" op
    foreach id $resistors {
        lappend deck "let ${id}_ohm = 0.1 / i(vg_$id)" "echo \"${id}_ohm = \$&${id}_ohm\""
    }
    lappend deck "ac lin 1 $frequency $frequency"
    foreach id $capacitors {
        lappend deck "let ${id}_re = real(i(vg_$id))" "let ${id}_im = imag(i(vg_$id))" \
            "echo \"${id}_re = \$&${id}_re\"" "echo \"${id}_im = \$&${id}_im\""
    }
    foreach id [concat $resistors $capacitors] {
        lappend deck "alter vt_$id acmag=0" "alter vg_$id acmag=1"
    }
    lappend deck "ac lin 1 $frequency $frequency"
    foreach id [concat $resistors $capacitors] {
        lappend deck "let ${id}_ground = imag(-i(vg_$id) - i(vt_$id)) / (2 * pi * $frequency)" \
            "echo \"${id}_ground = \$&${id}_ground\""
    }
    lappend deck .endc .end
    return [join $deck \n]
}

# Parameters of the arrays, and the vg-side capacitance to ground of each cell at a code
proc model::arrays {dir} {
    variable cells
    variable biquads
    variable frequency
    set values [bench::values [bench::ngspice $dir arrays [arrays_deck]]]
    set params [dict create]
    set ground [dict create]
    foreach k {1 2 3} {
        lassign [dict get $biquads $k] n nd
        foreach band {4m 1m} {
            dict set params r_q${k}_$band [resistance $values r${n}_$band]
            dict set params rd_q${k}_$band [resistance $values r${nd}_$band]
        }
        dict set ground rarray_$n [value $values r${n}_4m_ground]
        dict set ground rarray_$nd [value $values r${nd}_4m_ground]
    }
    foreach {cell bits} $cells {
        # at code 0 the through capacitance is a switch's drain to source, a fraction of a femtofarad
        # of either sign, so it is read as it is, with no series time constant
        set off [expr {[value $values ${cell}_off_im] / (2 * acos(-1) * $frequency)}]
        set series [dict create]
        foreach {case code} [lrange [cases $bits] 2 end] {
            set id ${cell}_$case
            dict set series $case [blocks::series_rc [value $values ${id}_re] [value $values ${id}_im] $frequency]
        }
        dict set params ${cell}_off $off
        set steps [list [value $values ${cell}_off_ground]]
        for {set k 0} {$k < $bits} {incr k} {
            set step [expr {[dict get $series bit$k c] - $off}]
            if {$step <= 0} {
                error "bit $k of $cell adds no capacitance ($step F)"
            }
            dict set params ${cell}_bit$k $step
            lappend steps [expr {[value $values ${cell}_bit${k}_ground] - [lindex $steps 0]}]
        }
        dict set params ${cell}_tau [dict get $series full tau]
        dict set ground $cell $steps
    }
    return [list $params $ground]
}

proc model::value {values key} {
    if {![dict exists $values $key]} {
        error "no $key from the arrays deck"
    }
    return [dict get $values $key]
}

proc model::resistance {values id} {
    set r [value $values ${id}_ohm]
    if {!($r > 0)} {
        error "resistance of $r ohm for $id"
    }
    return $r
}

# The three OTA sizings on the bias block, each loaded as in its biquad
proc model::ota_common {} {
    return [join [list [bench::preamble] {
vsup vdd 0 {vdd}
iref vdd ibias {ibias}
xbias ibias ib1 0 ib3 0 ib5 0 0 0 vdd 0 bias
vcm vcm 0 {2*vref/3}
von on 0 {vdd}
voff off 0 0}] \n]
}

proc model::ota_ac_deck {} {
    variable loads
    variable frequency
    set deck [list "OTA gain for the model" [ota_common]]
    foreach k {1 2 3} bias {ib1 ib3 ib5} {
        lassign [dict get $loads $k] r c
        lappend deck "vip$k inp$k 0 dc {2*vref/3} ac 0.5" "vin$k inn$k 0 dc {2*vref/3} ac -0.5" \
            "xota$k inp$k inn$k outp$k outn$k vcm $bias vdd 0 ota_q$k" \
            "rlp$k outp$k vcm $r" "rln$k outn$k vcm $r" "clp$k outp$k 0 $c" "cln$k outn$k 0 $c"
    }
    lappend deck .control "set num_threads=1" "ac dec 40 10 10g"
    foreach k {1 2 3} {
        lappend deck "let a$k = v(outp$k) - v(outn$k)" "wrdata ota_q$k.txt a$k"
    }
    lappend deck "ac lin 1 $frequency $frequency"
    foreach k {1 2 3} {
        lappend deck "let cin$k = imag(-i(vip$k) / 0.5) / (2 * pi * $frequency)" "echo \"cin$k = \$&cin$k\""
    }
    lappend deck .endc .end
    return [join $deck \n]
}

# Each sizing in an inverting loop of gain -1 from its biquad's own resistor arrays, 4 MHz band,
# with the resistive load that the loop does not already give
proc model::ota_dc_deck {feedback} {
    variable loads
    variable biquads
    set deck [list "OTA cubic for the model" [ota_common] "vd diff 0 dc 0" \
        "eip ip vcm diff 0 0.5" "ein in vcm diff 0 -0.5"]
    foreach k {1 2 3} bias {ib1 ib3 ib5} {
        set n [lindex [dict get $biquads $k] 0]
        set r [lindex [dict get $loads $k] 0]
        set rest [expr {1.0 / (1.0 / $r - 1.0 / [dict get $feedback $k])}]
        if {$rest <= 0} {
            error "the loop of ota_q$k loads it more than its biquad does"
        }
        lappend deck "xota$k inp$k inn$k outp$k outn$k vcm $bias vdd 0 ota_q$k" \
            "xrip$k ip inn$k on off 0 rarray_$n" "xrin$k in inp$k on off 0 rarray_$n" \
            "xrfp$k outp$k inn$k on off 0 rarray_$n" "xrfn$k outn$k inp$k on off 0 rarray_$n" \
            "rlp$k outp$k vcm $rest" "rln$k outn$k vcm $rest"
    }
    # a few microvolts of cubic under a quarter millivolt of input: tight tolerances
    lappend deck ".options reltol=1e-6 vntol=1e-10" .control "set num_threads=1" "dc vd -0.3 0.3 0.005"
    foreach k {1 2 3} {
        lappend deck "let vout$k = v(outp$k) - v(outn$k)" "let vid$k = v(inp$k) - v(inn$k)" \
            "wrdata ota_dc_q$k.txt vout$k vid$k"
    }
    lappend deck .endc .end
    return [join $deck \n]
}

proc model::otas {dir feedback} {
    set values [values [bench::ngspice $dir ota_ac [ota_ac_deck]] {cin1 cin2 cin3}]
    bench::ngspice $dir ota_dc [ota_dc_deck $feedback]
    set params [dict create]
    set inputs [dict create]
    foreach k {1 2 3} {
        set gain [blocks::ota_gain [blocks::read_columns [file join $dir ota_q$k.txt] 3] 4e6]
        set rows [lmap row [blocks::read_columns [file join $dir ota_dc_q$k.txt] 4] {
            list [lindex $row 1] [lindex $row 3]
        }]
        set cubic [blocks::cubic_fit $rows 0.25]
        dict set params ota_q${k}_a0 [dict get $gain a0]
        # a zero holds the OTA's gain above 1/f up to its unity-gain frequency, which would give the
        # model 40 % too much gain in the band, so fu is the gain-bandwidth at 4 MHz
        dict set params ota_q${k}_fu [dict get $gain gbw]
        dict set params ota_q${k}_f2 [dict get $gain f2]
        dict set params ota_q${k}_b3 [dict get $cubic b3]
        set cin [dict get $values cin$k]
        if {!($cin > 0)} {
            error "input capacitance of $cin F for ota_q$k"
        }
        dict set inputs $k $cin
    }
    return [list $params $inputs]
}

# Each summing node to ground at the nominal 4 MHz codes: the OTA input and the vg sides of the
# arrays on it, the mean of x1 (C1, Ra, Rc, Cx) and x2 (C2, Rb, Rd, Cz, Cl)
proc model::csum {ground inputs} {
    variable biquads
    set text [bench::project_file benches/common/nominal.spice]
    set csum [dict create]
    foreach k {1 2 3} {
        lassign [dict get $biquads $k] n nd zcell
        foreach array {c1 c2 cz ld} {
            if {![regexp "n4m_q$k$array=(\\d+)" $text -> code($array)]} {
                error "no nominal code n4m_q$k$array in benches/common/nominal.spice"
            }
        }
        set x1 [expr {[blocks::at_code [dict get $ground carray] $code(c1)] + 2 * [dict get $ground rarray_$n] \
            + [blocks::at_code [dict get $ground carray_cross] $code(ld)]}]
        set x2 [expr {[blocks::at_code [dict get $ground carray] $code(c2)] + [dict get $ground rarray_$n] \
            + [dict get $ground rarray_$nd] + [blocks::at_code [dict get $ground $zcell] $code(cz)] \
            + [blocks::at_code [dict get $ground carray_lead] $code(ld)]}]
        dict set csum csum_q$k [expr {[dict get $inputs $k] + 0.5 * ($x1 + $x2)}]
    }
    return $csum
}

# Settled ramp: vref at the pin, alpha, the mean slope from release to vth against its ideal (the
# ramp slows near the threshold, so a slope taken lower down would count about 1 % short), comparator delay
proc model::ramp {dir units} {
    variable design
    set supply [bench::corner vdd 1.2]
    set release [format "pwl(0 %g 0.5u %g 0.5005u 0)" $supply $supply]
    set lines {
meas tran vth_v avg v(xdut.vth) from=0.5u to=4.5u
meas tran vref_v avg v(vref) from=0.5u to=4.5u
meas tran t_cross when v(xdut.ramp)=v(xdut.vth) rise=last
let cmp_delay = t_cmp - t_cross
let slope = vth_v / (t_cross - t_release)
echo "vth_v = $&vth_v"
echo "vref_v = $&vref_v"
echo "cmp_delay = $&cmp_delay"
echo "slope = $&slope"
}
    set deck [frontend::ramp_deck "Ramp for the model, settled start" $supply $release 9u [expr {$supply / 2}] \
        {v(xdut.vth) v(vref)} [split [string trim $lines] \n]]
    set ramp [values [bench::ngspice $dir ramp $deck] {vth_v vref_v cmp_delay slope}]
    set vref [dict get $ramp vref_v]
    set delay [dict get $ramp cmp_delay]
    if {!($delay > 0)} {
        error "cmp rose $delay s after the ramp crossed vth"
    }
    set ratio [blocks::ramp_ratio [dict get $ramp slope] $vref \
        [expr {[dict get $design rt_units] * [dict get $units ru]}] \
        [expr {[dict get $design ct_units] * [dict get $units cu]}] [dict get $design mirror_ratio]]
    return [dict create vref $vref ru [dict get $units ru] cu [dict get $units cu] \
        {*}$design alpha [expr {[dict get $ramp vth_v] / $vref}] ramp_ratio $ratio cmp_delay $delay]
}

# The V-to-I loop from cal_en with cal_rst held: vfb, which carries the ramp current, as a
# first-order step with the same 1 % settling time
proc model::vi_settle {dir} {
    set supply [bench::corner vdd 1.2]
    set half [expr {$supply / 2}]
    set deck [join [list "V-to-I settling for the model" [frontend::netlist] [subst -nocommands {
vsup vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iib ib 0 {ibias}
ven en_logic 0 pwl(0 0 0.2u 0 0.2005u $supply)
vrst rst_logic 0 $supply
xbuf_en cal_en en_logic vdd 0 sg13g2_buf_1
xbuf_rst cal_rst rst_logic vdd 0 sg13g2_buf_1
xdut vref ib cal_en cal_rst cmp vcm vfb vfb vdd 0 calfe
* the idle levels, as in the ramp bench's leakage deck
.nodeset v(xdut.g)=$supply v(xdut.pb)=$supply v(xdut.en_b)=$supply v(xdut.nb)=0
.options reltol=1e-4 klu
.control
set num_threads=1
save v(cal_en) v(vfb)
tran 5n 16u 0 10n
meas tran t_enable when v(cal_en)=$half rise=1
echo "t_enable = \$&t_enable"
wrdata vi_settle.txt v(vfb)
.endc
.end}]] \n]
    set settle [values [bench::ngspice $dir vi_settle $deck] {t_enable}]
    set rows [blocks::read_columns [file join $dir vi_settle.txt] 2]
    return [blocks::settling_tau $rows [dict get $settle t_enable] 0.01]
}

# tb_model compiled and run in the run folder
proc model::run_model {dir params_path} {
    variable required
    set root $bench::root
    set sources [lsort [glob -nocomplain [file join $root model *.sv]]]
    if {$sources eq {}} {
        error "no model sources in [file join $root model]"
    }
    set here [pwd]
    cd $dir
    set status [catch {
        exec iverilog -g2012 -Wall -I [file join $root rtl] -I [file join $root model] -s tb_model \
            -o model.vvp {*}$sources [file join $root rtl cretau_ctrl.sv] 2>@1
    } message]
    if {$status} {
        cd $here
        error "iverilog failed: $message"
    }
    set status [catch {exec vvp -n model.vvp +params=$params_path 2>@1} output]
    cd $here
    set out [open [file join $dir model.log] w]
    puts $out $output
    close $out
    if {$status} {
        error "the model failed, see [file join $dir model.log]: [lindex [split $output \n] end]"
    }
    set names $required
    foreach band {4m 1m} {
        foreach k {1 2 3} {
            foreach array {c1 c2 cz ld} {
                lappend names code_${band}_q$k$array
            }
        }
    }
    return [blocks::model_figures $output $names]
}

if {[catch {
    set dir [bench::folder model]
    set corner [bench::corner corner tt]
    set start [clock milliseconds]

    set units [model::timed unit_rc {frontend::unit_rc $dir unit_rc 0}]
    lassign [model::timed arrays {model::arrays $dir}] array_params ground
    set feedback [dict create]
    foreach k {1 2 3} {
        dict set feedback $k [dict get $array_params r_q${k}_4m]
    }
    lassign [model::timed otas {model::otas $dir $feedback}] ota_params inputs
    set params [model::timed ramp {model::ramp $dir $units}]
    dict set params vi_tau [model::timed vi_settle {model::vi_settle $dir}]
    dict set params rs $model::source_resistance
    dict for {name value} $array_params {
        dict set params $name $value
    }
    dict for {name value} $ota_params {
        dict set params $name $value
    }
    dict for {name value} [model::csum $ground $inputs] {
        dict set params $name $value
    }
    set params_path [file join $dir model.params]
    blocks::write_params $params_path "written by benches/model.tcl from its block runs at corner $corner" $params

    set figures [model::timed model {model::run_model $dir $params_path}]
    set cases [list model_4m [blocks::model_codes $figures 4m $calibration::arrays] 0 \
        model_1m [blocks::model_codes $figures 1m $calibration::arrays] 1]
    set tables [model::timed filter {calibration::responses $dir filter {} $cases}]
    set transistor_4m [measure::response [measure::read_table [dict get $tables model_4m]] 4e6]
    set transistor_1m [measure::response [measure::read_table [dict get $tables model_1m]] 1e6]
    set worst [blocks::worst_error [list \
        [list [dict get $figures fc_4m_hz] [dict get $transistor_4m cutoff_hz]] \
        [list [dict get $figures fc_1m_hz] [dict get $transistor_1m cutoff_hz]]]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

bench::figure cutoff_error_pct $worst
bench::figure model_count [dict get $figures count] %.0f
bench::figure model_cal_fail [dict get $figures cal_fail] %.0f
bench::figure model_error_4m_pct [dict get $figures error_4m_pct]
bench::figure model_error_1m_pct [dict get $figures error_1m_pct]
bench::figure model_ripple_4m_db [dict get $figures ripple_4m_db]
bench::figure model_atten_4m_db [dict get $figures atten_4m_db] %.2f
bench::figure model_im3_dbc [dict get $figures im3_dbc] %.2f
bench::figure fc_model_4m_hz [dict get $figures fc_4m_hz] %.0f
bench::figure fc_model_1m_hz [dict get $figures fc_1m_hz] %.0f
bench::figure fc_transistor_4m_hz [dict get $transistor_4m cutoff_hz] %.0f
bench::figure fc_transistor_1m_hz [dict get $transistor_1m cutoff_hz] %.0f
puts stderr "run times, s: $model::times; whole bench [expr {([clock milliseconds] - $start) / 1000.0}]"
