# Tests of the real-number model in model/
package require tcltest
package require math::complexnumbers
namespace import tcltest::*
namespace import math::complexnumbers::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build work model tcltest]
set ideal [file join $root tests cases model_ideal.params]
file delete -force $scratch
file mkdir $scratch

# codes at which the ideal parameters give the architecture's table
set table_codes {+q1c1=90 +q1c2=90 +q2c1=90 +q2c2=90 +q3c1=90 +q3c2=90 +q1cz=64 +q2cz=96 +q3cz=64}

proc compile {top} {
    set sources [concat [lsort [glob [file join $::root model *.sv]]] [file join $::root rtl cretau_ctrl.sv]]
    exec iverilog -g2012 -Wall -I [file join $::root rtl] -I [file join $::root model] -s $top \
        -o [file join $::scratch $top.vvp] {*}$sources 2>@1
}

# Figures printed by a run, as a dict; a failed run is an error
proc run {top params args} {
    set output [exec vvp -n [file join $::scratch $top.vvp] +params=$params {*}$args 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

# Exit status and output of a run expected to fail
proc run_status {top args} {
    set status [catch {exec vvp -n [file join $::scratch $top.vvp] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

# The ideal parameter file with some lines replaced; an empty value drops the line
proc variant {name changes} {
    set in [open $::ideal]
    set lines [split [read -nonewline $in] \n]
    close $in
    set kept {}
    foreach line $lines {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            if {[dict get $changes $key] ne ""} {
                lappend kept "$key [dict get $changes $key]"
            }
            set changes [dict remove $changes $key]
        } else {
            lappend kept $line
        }
    }
    dict for {key value} $changes {
        lappend kept "$key $value"
    }
    set path [file join $::scratch $name.params]
    set out [open $path w]
    puts $out [join $kept \n]
    close $out
    return $path
}

proc read_params {path} {
    set in [open $path]
    set values [dict create]
    foreach line [split [read $in] \n] {
        if {[llength $line] == 2 && [string index $line 0] ne "#"} {
            dict set values {*}$line
        }
    }
    close $in
    return $values
}

proc capacitance {params cell code} {
    set total [dict get $params ${cell}_off]
    for {set k 0} {$k < 7} {incr k} {
        if {($code >> $k) & 1} {
            set total [expr {$total + [dict get $params ${cell}_bit$k]}]
        }
    }
    return $total
}

# Ideal-OTA biquad: H = -((Gc - Yx)(Gb + Yl) + Y1 Yz) / (Ga (Gb + Yl) + Y1 (Gd + Y2))
proc closed_form {params k codes f} {
    set s [complex 0 [expr {2 * acos(-1) * $f}]]
    set g [expr {1.0 / [dict get $params r_q${k}_4m]}]
    set gd [expr {1.0 / [dict get $params rd_q${k}_4m]}]
    set zero_cell [expr {$k == 3 ? "carray_eighth" : "carray_half"}]
    foreach {name cell} [list y1 carray y2 carray yz $zero_cell yl carray_lead yx carray_cross] {
        set code [dict get $codes $name]
        set c [capacitance $params $cell $code]
        set tau [dict get $params ${cell}_tau]
        set y($name) [/ [* $s [complex $c 0]] [+ [complex 1 0] [* $s [complex $tau 0]]]]
    }
    set lead [+ [complex $g 0] $y(yl)]
    set numerator [+ [* [- [complex $g 0] $y(yx)] $lead] [* $y(y1) $y(yz)]]
    set denominator [+ [* [complex $g 0] $lead] [* $y(y1) [+ [complex $gd 0] $y(y2)]]]
    return [- [complex 0 0] [/ $numerator $denominator]]
}

proc close_to {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test compile {both bench tops compile without warnings} -body {
    list [compile tb_model] [compile tb_filter]
} -result {{} {}}

# Known answers
test ideal_4m {ideal parts at the table's codes: cutoff, attenuation and ripple of the architecture} -body {
    set figures [run tb_filter $ideal {*}$table_codes]
    list [close_to [figure $figures fc_hz] 4.0e6 8.0e3] \
        [close_to [figure $figures atten_db] 46.4 0.3] \
        [close_to [figure $figures ripple_db] 0.08 0.01]
} -result {1 1 1}

test ideal_1m {the 1 MHz band's four-times resistors give 1 MHz} -body {
    close_to [figure [run tb_filter $ideal +band=1 {*}$table_codes] fc_hz] 1.0e6 2.0e3
} -result 1

test spreads {r_scale, c_scale and the rc_scale port each divide the cutoff by 1.1} -body {
    set fc {}
    foreach spread {+r_scale=1.1 +c_scale=1.1 +rc_scale=1.1} {
        lappend fc [close_to [expr {[figure [run tb_filter $ideal {*}$table_codes $spread] fc_hz] * 1.1}] \
                        4.0e6 400]
    }
    set fc
} -result {1 1 1}

test biquad_closed_form {each biquad with lead, cross, switch tau and rs against its closed form} -body {
    set params [variant closed {
        rs 100 carray_tau 2e-10 carray_half_tau 1e-10 carray_eighth_tau 3e-10 carray_lead_tau 5e-11
        carray_cross_tau 4e-11 carray_lead_bit2 1.2e-13 carray_lead_bit3 2.4e-13 carray_cross_bit2 5e-14
        carray_cross_bit3 1e-13
    }]
    set values [read_params $params]
    set worst 0.0
    foreach f {0.7e6 3.9e6 9.1e6} {
        set figures [run tb_filter $params {*}[lreplace $table_codes 1 1 +q1c2=80] +q1ld=12 +q2ld=4 +q3ld=8 \
                         +frequency=$f]
        foreach k {1 2 3} cz {64 96 64} ld {12 4 8} c2 {80 90 90} {
            set expected [closed_form $values $k [dict create y1 90 y2 $c2 yz $cz yl $ld yx $ld] $f]
            set got [list [figure $figures biquad${k}_re] [figure $figures biquad${k}_im]]
            set error [expr {[mod [- $got $expected]] / [mod $expected]}]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 1e-6}
} -result 1

test filter_sign {with no source resistance the output is -H1 H2 H3, a gain of +1 at low frequency} -body {
    set figures [run tb_filter $ideal {*}$table_codes +frequency=2.5e6]
    set product {1 0}
    foreach k {1 2 3} {
        set product [* $product [list [figure $figures biquad${k}_re] [figure $figures biquad${k}_im]]]
    }
    set low [run tb_filter $ideal {*}$table_codes +frequency=1e3]
    list [close_to [figure $figures response_re] [expr {-[lindex $product 0]}] 1e-9] \
        [close_to [figure $figures response_im] [expr {-[lindex $product 1]}] 1e-9] \
        [close_to [figure $low response_re] 1.0 1e-4]
} -result {1 1 1}

# Calibration count
test count_ideal {an ideal front end sized for 6.25 us counts 200, 220 with either spread at 1.1} -body {
    set counts {}
    foreach spread {{} +r_scale=1.1 +c_scale=1.1} {
        set figures [run tb_model $ideal {*}$spread]
        lappend counts [figure $figures count] [figure $figures cal_fail]
    }
    list [close_to [lindex $counts 0] 200 1] [lindex $counts 1] [close_to [lindex $counts 2] 220 1] \
        [lindex $counts 3] [close_to [lindex $counts 4] 220 1] [lindex $counts 5]
} -result {1 0 1 0 1 0}

test count_delay {312.5 ns of comparator delay adds ten counts} -body {
    set figures [run tb_model [variant delay {cmp_delay 312.5e-9}]]
    close_to [figure $figures count] 210 1
} -result 1

test count_settling {a 4 us settling current, released 12 us after cal_en, adds five counts} -body {
    set figures [run tb_model [variant settling {cmp_delay 10e-9 vi_tau 4e-6}]]
    close_to [figure $figures count] 205 1
} -result 1

# Parameter file faults
test no_params {a run without +params fails} -body {
    run_status tb_model
} -match glob -result {1 *no parameter file*}

test missing_file {a parameter file that is not there fails} -body {
    run_status tb_model +params=[file join $scratch absent.params]
} -match glob -result {1 *cannot read*}

test missing_name {a parameter left out fails} -body {
    run_status tb_model +params=[variant missing {cu {}}]
} -match glob -result {1 *parameter cu missing*}

test garbled_value {a value that is not a number fails} -body {
    run_status tb_model +params=[variant garbled {ota_q2_f2 6e8x}]
} -match glob -result {1 *not a number*}

test duplicate_name {a name given twice fails} -body {
    set path [variant duplicate {}]
    set out [open $path a]
    puts $out "ru 1000"
    close $out
    run_status tb_model +params=$path
} -match glob -result {1 *ru given twice*}

test unknown_name {a name the model does not know fails} -body {
    run_status tb_model +params=[variant unknown {ota_q4_a0 1000}]
} -match glob -result {1 *unknown parameter ota_q4_a0*}

test bad_code {a forced code outside its array fails} -body {
    run_status tb_filter +params=$ideal +q2ld=32
} -match glob -result {1 *not a code of its array*}

# IM3
test im3_doubling {doubling every b3 raises IM3 by 6.02 dB} -body {
    set base [figure [run tb_filter $ideal {*}$table_codes] im3_dbc]
    set double [figure [run tb_filter [variant double {ota_q1_b3 2e-3 ota_q2_b3 2e-3 ota_q3_b3 2e-3}] \
                            {*}$table_codes] im3_dbc]
    close_to [expr {$double - $base}] 6.0206 0.001
} -result 1

test im3_zero {no cubic term gives the floor} -body {
    set figures [run tb_filter [variant linear {ota_q1_b3 0 ota_q2_b3 0 ota_q3_b3 0}] {*}$table_codes]
    expr {[figure $figures im3_dbc] < -250}
} -result 1

test im3_order {the worse product and weaker tone are picked in either tone order} -body {
    set results {}
    foreach {f1 f2} {1.9e6 2.1e6 3.6e6 4.3e6} {
        set forward [figure [run tb_filter $ideal {*}$table_codes +tone1_hz=$f1 +tone2_hz=$f2] im3_dbc]
        set backward [figure [run tb_filter $ideal {*}$table_codes +tone1_hz=$f2 +tone2_hz=$f1] im3_dbc]
        lappend results [close_to $forward $backward 1e-3]
    }
    set results
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
