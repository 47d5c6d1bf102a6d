package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl blocks.tcl]

set folder [file join [file dirname [file normalize [info script]]] .. build work model_bench_test]
file mkdir $folder
set pi [expr {acos(-1)}]

proc write_file {name text} {
    set path [file join $::folder $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance}
}

# Y = s C / (1 + s R C)
proc series {r c f} {
    set w [expr {2 * $::pi * $f}]
    set denominator [expr {1 + ($w * $r * $c) ** 2}]
    list [expr {$w * $w * $r * $c * $c / $denominator}] [expr {$w * $c / $denominator}]
}

# a0 / ((1 + s/p1) (1 + s/p2)) as rows of f, re, im
proc two_pole {a0 p1 p2} {
    set rows {}
    for {set k 0} {$k <= 360} {incr k} {
        set f [expr {10 * 10 ** ($k / 40.0)}]
        set x1 [expr {$f / $p1}]
        set x2 [expr {$f / $p2}]
        # 1 / ((1 + j x1)(1 + j x2)) = (1 - x1 x2 - j (x1 + x2)) / |.|^2
        set re [expr {1 - $x1 * $x2}]
        set im [expr {-($x1 + $x2)}]
        set scale [expr {$a0 / ($re * $re + $im * $im)}]
        lappend rows [list $f [expr {$scale * $re}] [expr {$scale * $im}]]
    }
    return $rows
}

# unity-gain frequency of the two-pole gain, by bisection
proc two_pole_fu {a0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    return $f
}

test series-rc {2 kohm and 50 fF at 1 MHz give C and tau = 100 ps} -body {
    lassign [series 2e3 50e-15 1e6] re im
    set result [blocks::series_rc $re $im 1e6]
    list [near [dict get $result c] 50e-15 1e-9] [near [dict get $result tau] 100e-12 1e-9]
} -result {1 1}

test series-rc-large {100 ohm and 6 pF at 1 MHz: tau 600 ps, not the bit's} -body {
    lassign [series 100 6e-12 1e6] re im
    set result [blocks::series_rc $re $im 1e6]
    list [near [dict get $result c] 6e-12 1e-9] [near [dict get $result tau] 600e-12 1e-9]
} -result {1 1}

test series-rc-inductive {a negative imaginary part fails} -body {
    blocks::series_rc 1e-9 -1e-7 1e6
} -returnCodes error -match glob -result {*not capacitive}

test series-rc-garbled {a value that is not a number fails} -body {
    blocks::series_rc 1e-9 nan 1e6
} -returnCodes error -match glob -result {*not a number*}

test at-code {code 5 adds bits 0 and 2 to the code-0 value} -body {
    blocks::at_code {1.0 10.0 20.0 40.0} 5
} -result 51.0

test at-code-range {a code beyond the bits fails} -body {
    blocks::at_code {1.0 10.0 20.0} 4
} -returnCodes error -match glob -result {code 4 outside the 2 bits given}

test ramp-ratio-ideal {vref / (N R C) gives 1; twice the slope gives 2} -body {
    set ideal [expr {0.6 / (10 * 200e3 * 4.45e-12)}]
    list [format %.9f [blocks::ramp_ratio $ideal 0.6 200e3 4.45e-12 10]] \
        [format %.9f [blocks::ramp_ratio [expr {2 * $ideal}] 0.6 200e3 4.45e-12 10]]
} -result {1.000000000 2.000000000}

test ramp-ratio-zero {a zero capacitance fails} -body {
    blocks::ramp_ratio 1e5 0.6 200e3 0 10
} -returnCodes error -match glob -result {*not positive*}

test ota-two-pole {a0 1000, poles at 300 kHz and 500 MHz} -body {
    set gain [blocks::ota_gain [two_pole 1000 300e3 500e6]]
    list [near [dict get $gain a0] 1000 1e-6] [near [dict get $gain fu] [two_pole_fu 1000 300e3 500e6] 1e-3] \
        [near [dict get $gain f2] 500e6 0.01]
} -result {1 1 1}

test ota-two-pole-other {a second pole at 200 MHz reads 200 MHz, not 500} -body {
    set gain [blocks::ota_gain [two_pole 2000 100e3 200e6]]
    list [near [dict get $gain fu] [two_pole_fu 2000 100e3 200e6] 1e-3] [near [dict get $gain f2] 200e6 0.01]
} -result {1 1}

test ota-band-gbw {|A| f at 4 MHz of a0 1000, poles at 300 kHz and 500 MHz} -body {
    set gain [blocks::ota_gain [two_pole 1000 300e3 500e6] 4e6]
    set exact [expr {4e6 * 1000 / sqrt(1 + (4e6 / 300e3)**2) / sqrt(1 + (4e6 / 500e6)**2)}]
    list [near [dict get $gain gbw] $exact 1e-3] [near [dict get $gain gbw] 299.2e6 0.01]
} -result {1 1}

test ota-band-outside {a band frequency below the table fails} -body {
    blocks::ota_gain [lrange [two_pole 1000 300e3 500e6] 240 end] 4e6
} -returnCodes error -result {no gain at 4e6 Hz in the table}

test ota-inverting {an inverting gain reads the same: phase taken against the first row} -body {
    set rows [lmap row [two_pole 1000 300e3 500e6] {
        lassign $row f re im
        list $f [expr {-$re}] [expr {-$im}]
    }]
    set gain [blocks::ota_gain $rows]
    list [near [dict get $gain a0] 1000 1e-6] [near [dict get $gain f2] 500e6 0.01]
} -result {1 1}

test ota-no-crossing {a gain that never falls through 1 fails} -body {
    blocks::ota_gain [lrange [two_pole 1000 300e3 500e6] 0 200]
} -returnCodes error -result {gain never falls through 1}

test ota-one-pole {a single pole leaves 90 deg at fu and no second pole: fails} -body {
    blocks::ota_gain [two_pole 1000 300e3 1e15]
} -returnCodes error -match glob -result {phase lag of * outside 90 to 180}

test ota-table-garbled {a table row that is not numbers fails} -body {
    set path [write_file ota.txt " 1.0e1 1.0e3 0.0\n 1.0e2 nan 0.0\n"]
    blocks::read_columns $path 3
} -returnCodes error -match glob -result {*ota.txt:2 is not a number*}

test ota-table-columns {a table with the wrong column count fails} -body {
    set path [write_file ota.txt " 1.0e1 1.0e3\n 1.0e2 1.0e3\n"]
    blocks::read_columns $path 3
} -returnCodes error -match glob -result {*expected 3 columns*}

test table-missing {a missing table fails} -body {
    blocks::read_columns [file join $folder absent.txt] 2
} -returnCodes error -match glob -result {no table at *}

# vid = c0 + vout / a0 + b3 vout^3 sampled over +-0.3 V
proc cubic_rows {c0 a0 b3} {
    set rows {}
    for {set k -60} {$k <= 60} {incr k} {
        set x [expr {$k * 0.005}]
        lappend rows [list $x [expr {$c0 + $x / $a0 + $b3 * $x ** 3}]]
    }
    return $rows
}

test cubic-known {a0 1500 and b3 2e-4 1/V^2 with 10 uV offset} -body {
    set fit [blocks::cubic_fit [cubic_rows 1e-5 1500 2e-4] 0.25]
    list [near [dict get $fit a0] 1500 1e-6] [near [dict get $fit b3] 2e-4 1e-6] [near [dict get $fit c0] 1e-5 1e-6]
} -result {1 1 1}

test cubic-sign {a negative cubic reads negative, and twice the cubic twice} -body {
    set negative [blocks::cubic_fit [cubic_rows 0 1500 -2e-4] 0.25]
    set double [blocks::cubic_fit [cubic_rows 0 1500 4e-4] 0.25]
    list [near [dict get $negative b3] -2e-4 1e-6] [near [dict get $double b3] 4e-4 1e-6]
} -result {1 1}

test cubic-window {points beyond the span are left out: a fifth power outside changes nothing} -body {
    set rows [lmap row [cubic_rows 0 1500 2e-4] {
        lassign $row x y
        list $x [expr {abs($x) > 0.25 ? $y + 1.0 : $y}]
    }]
    near [dict get [blocks::cubic_fit $rows 0.25] b3] 2e-4 1e-6
} -result 1

test cubic-opposite {vid against vout of the other sign fails} -body {
    blocks::cubic_fit [cubic_rows 0 -1500 0] 0.25
} -returnCodes error -match glob -result {*opposite signs}

test cubic-one-sided {points on one side only fail} -body {
    blocks::cubic_fit [lrange [cubic_rows 0 1500 2e-4] 60 end] 0.25
} -returnCodes error -match glob -result {too few points*}

# a first-order step of 0.6 V with time constant tau, starting delay after t0 = 1 us, to 20 us
proc step_rows {tau delay} {
    set rows {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-8}]
        set since [expr {$t - 1e-6 - $delay}]
        lappend rows [list $t [expr {$since > 0 ? 0.6 * (1 - exp(-$since / $tau)) : 0.0}]]
    }
    return $rows
}

test settle-first-order {a 1 us exponential reads 1 us; 2 us reads 2 us} -body {
    list [near [blocks::settling_tau [step_rows 1e-6 0] 1e-6 0.01] 1e-6 0.01] \
        [near [blocks::settling_tau [step_rows 2e-6 0] 1e-6 0.01] 2e-6 0.01]
} -result {1 1}

test settle-delay {a 0.5 us delay adds 0.5 us / ln 100} -body {
    near [blocks::settling_tau [step_rows 1e-6 0.5e-6] 1e-6 0.01] [expr {1e-6 + 0.5e-6 / log(100)}] 0.01
} -result 1

test settle-falling {a falling step reads the same} -body {
    set rows [lmap row [step_rows 1e-6 0] {list [lindex $row 0] [expr {0.6 - [lindex $row 1]}]}]
    near [blocks::settling_tau $rows 1e-6 0.01] 1e-6 0.01
} -result 1

test settle-overshoot {an overshoot of 5 % that decays last sets the time} -body {
    set rows [lmap row [step_rows 1e-6 0] {
        lassign $row t v
        set bump [expr {$t > 5e-6 ? 0.03 * exp(-($t - 5e-6) / 1e-6) : 0}]
        list $t [expr {$v + $bump}]
    }]
    # x after 5 us the net overshoot is (0.03 - 0.6 exp(-4)) exp(-x/1us), 6 mV at the last crossing
    set x [expr {log((0.03 - 0.6 * exp(-4)) / 0.006) * 1e-6}]
    near [blocks::settling_tau $rows 1e-6 0.01] [expr {(4e-6 + $x) / log(100)}] 0.01
} -result 1

test settle-not-settled {a 10 us time constant in a 20 us window fails} -body {
    blocks::settling_tau [step_rows 10e-6 0] 1e-6 0.01
} -returnCodes error -match glob -result {not settled*}

test settle-flat {no step fails} -body {
    blocks::settling_tau [lmap row [step_rows 1e-6 0] {list [lindex $row 0] 0.3}] 1e-6 0.01
} -returnCodes error -match glob -result {no step*}

test worst-orders {1 % in one band and 0.5 % in the other give 1 % in both orders} -body {
    list [format %.6f [blocks::worst_error {{4.04e6 4e6} {1.005e6 1e6}}]] \
        [format %.6f [blocks::worst_error {{1.005e6 1e6} {4.04e6 4e6}}]] \
        [format %.6f [blocks::worst_error {{0.995e6 1e6} {3.96e6 4e6}}]]
} -result {1.000000 1.000000 1.000000}

test worst-reference {the transistors' cutoff is the reference: 4.4 against 4 is 10 %, not 9.09} -body {
    format %.4f [blocks::worst_error {{4.4e6 4e6} {1e6 1e6}}]
} -result 10.0000

test worst-missing {a missing cutoff fails} -body {
    blocks::worst_error {{4.04e6 4e6} {1.005e6}}
} -returnCodes error -match glob -result {expected a model and a transistor cutoff*}

test worst-garbled {a cutoff that is not a number fails} -body {
    blocks::worst_error {{4.04e6 4e6} {nan 1e6}}
} -returnCodes error -match glob -result {model cutoff is not a number*}

set model_text {VCD info: nothing dumped
count = 200
cal_fail = 0
fc_4m_hz = 4.01e6
code_4m_q1c1 = 98
tb_model.sv:120: $finish called at 40000000 (1ps)}

test model-figures {every figure read, simulator notes passed over} -body {
    set figures [blocks::model_figures $model_text {count fc_4m_hz}]
    list [dict get $figures count] [dict get $figures fc_4m_hz] [dict size $figures]
} -result {200.0 4010000.0 4}

test model-missing {a missing figure fails} -body {
    blocks::model_figures $model_text {count im3_dbc}
} -returnCodes error -result {model printed no im3_dbc}

test model-garbled {a figure that is not a number fails} -body {
    blocks::model_figures "count = 200\nfc_4m_hz = x4e6" {count fc_4m_hz}
} -returnCodes error -match glob -result {model figure fc_4m_hz is not a number*}

test model-nan {a NaN figure fails} -body {
    blocks::model_figures "count = 200\nfc_4m_hz = nan" {count fc_4m_hz}
} -returnCodes error -match glob -result {model figure fc_4m_hz is not a number*}

test model-twice {a figure printed twice fails} -body {
    blocks::model_figures "count = 200\ncount = 201" {count}
} -returnCodes error -result {model printed count twice}

test model-line {a line with '=' in no 'name = value' form fails} -body {
    blocks::model_figures "count = 200 extra" {count}
} -returnCodes error -match glob -result {garbled model output line*}

proc code_figures {value} {
    set figures [dict create]
    foreach k {1 2 3} {
        foreach array {c1 c2 cz ld} {
            dict set figures code_4m_q$k$array [expr {$array eq "ld" ? 12.0 : 95.0}]
        }
    }
    dict set figures code_4m_q2cz $value
    return $figures
}

test codes-band {codes of a band by array name} -body {
    set codes [blocks::model_codes [code_figures 64.0] 4m {c1 7 c2 7 cz 7 ld 5}]
    list [dict get $codes q2cz] [dict get $codes q3ld] [dict size $codes]
} -result {64 12 12}

test codes-range {a code beyond its bits fails} -body {
    blocks::model_codes [code_figures 128.0] 4m {c1 7 c2 7 cz 7 ld 5}
} -returnCodes error -result {code_4m_q2cz = 128.0 is not a 7-bit code}

test codes-fraction {a fractional code fails} -body {
    blocks::model_codes [code_figures 64.5] 4m {c1 7 c2 7 cz 7 ld 5}
} -returnCodes error -result {code_4m_q2cz = 64.5 is not a 7-bit code}

test codes-missing {the other band's codes missing fails} -body {
    blocks::model_codes [code_figures 64.0] 1m {c1 7 c2 7 cz 7 ld 5}
} -returnCodes error -result {model printed no code_1m_q1c1}

test params-file {comment line first, then name and value} -body {
    set path [file join $folder params.txt]
    blocks::write_params $path "written at tt" {ru 994.9 cu 4.96e-14}
    set in [open $path]
    set text [read $in]
    close $in
    split [string trim $text] \n
} -result {{# written at tt} {ru 9.949000e+02} {cu 4.960000e-14}}

test params-garbled {a value that is not a number fails} -body {
    blocks::write_params [file join $folder params.txt] "written at tt" {ru 994.9 cu {}}
} -returnCodes error -match glob -result {parameter cu is not a number*}

cleanupTests
