package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

set pi [expr {acos(-1)}]

# first-order low-pass, 100 points a decade
proc first_order {fc} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e4 * pow(10, $i / 100.0)}]
        lappend rows [list $f [expr {-10 * log10(1 + ($f / $fc)**2)}]]
    }
    return $rows
}

# uniformly sampled sum of cosines: {frequency amplitude ...}
proc waveform {tones {count 2001} {length 10e-6}} {
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * $length / ($count - 1)}]
        set v 0.0
        foreach {f a} $tones {
            set v [expr {$v + $a * cos(2 * $::pi * $f * $t + 0.3)}]
        }
        lappend rows [list $t $v]
    }
    return $rows
}

proc scratch {name text} {
    return [makeFile $text $name]
}

test cutoff-first-order {-3 dB of a 4 MHz pole} -body {
    set fc [measure::cutoff [first_order 4e6] 1e5]
    expr {abs($fc / 4e6 - 1) < 2e-3}
} -result 1

test cutoff-first-falling {a peak before the corner does not count, the first fall does} -body {
    set rows {{1e5 0} {1e6 2.0} {2e6 -1.0} {3e6 -2.0} {4e6 -4.0} {5e6 -1.0} {6e6 -5.0}}
    set fc [measure::cutoff $rows 1e5]
    expr {$fc > 3e6 && $fc < 4e6}
} -result 1

test cutoff-none {a flat response has no cutoff} -body {
    measure::cutoff {{1e5 0} {1e6 0} {1e7 -1}} 1e5
} -returnCodes error -match glob -result {no -3 dB point*}

test gain-interpolates {log-frequency interpolation} -body {
    measure::gain_at {{1e5 0.0} {1e7 -20.0}} 1e6
} -result -10.0

test gain-outside {frequency past the table} -body {
    measure::gain_at {{1e5 0.0} {1e6 -1.0}} 2e6
} -returnCodes error -match glob -result {*outside*}

test gain-below {10 kHz on a 100 kHz to 1 MHz table is not extrapolated} -body {
    measure::gain_at {{1e5 0.0} {1e6 -1.0}} 1e4
} -returnCodes error -match glob -result {*outside*}

test gain-first-row {the first row itself is in the table} -body {
    measure::gain_at {{1e5 -0.5} {1e6 -1.0}} 1e5
} -result -0.5

test ripple-dip-then-peak {max minus min, either order} -body {
    list [measure::ripple {{1e5 0} {1e6 -0.3} {2e6 0.5} {3e6 0} {9e6 -9}} 1e5 3e6] \
         [measure::ripple {{1e5 0} {1e6 0.5} {2e6 -0.3} {3e6 0} {9e6 -9}} 1e5 3e6]
} -result {0.8 0.8}

test ripple-band-end {the end of the band is interpolated, not the next row} -body {
    expr {[measure::ripple {{1e5 0} {1e6 0} {1e7 -20}} 1e5 1e6] == 0}
} -result 1

test response-lowpass {attenuation is positive and the error is a distance} -body {
    set r [measure::response [first_order 4.2e6] 4e6]
    list [expr {abs([dict get $r error_pct] - 5.0) < 0.3}] \
         [expr {[dict get $r atten_db] > 0}] \
         [expr {abs([dict get $r atten_db] - (10*log10(1+1.3125**2) - 10*log10(1+0.025**2*(4.0/4.2)**2))) < 0.05}]
} -result {1 1 1}

test response-low-cutoff {a cutoff below the programmed one gives a positive error too} -body {
    set r [measure::response [first_order 3.8e6] 4e6]
    expr {abs([dict get $r error_pct] - 5.0) < 0.3}
} -result 1

test tone-amplitude {two tones read back} -body {
    set w [waveform {1.9e6 0.3 2.1e6 0.1}]
    list [format %.5f [measure::tone $w 1.9e6]] [format %.5f [measure::tone $w 2.1e6]] \
         [expr {[measure::tone $w 1.7e6] < 1e-9}]
} -result {0.30000 0.10000 1}

test im3-worst-product {the worse product is taken, whichever side it is on} -body {
    set lower [measure::im3 [waveform {1.9e6 0.125 2.1e6 0.12 1.7e6 1e-4 2.3e6 3e-4}] 1.9e6 2.1e6]
    set upper [measure::im3 [waveform {1.9e6 0.12 2.1e6 0.125 1.7e6 3e-4 2.3e6 1e-4}] 1.9e6 2.1e6]
    set expected [expr {20 * log10(3e-4 / 0.12)}]
    list [expr {abs($lower - $expected) < 1e-3}] [expr {abs($upper - $expected) < 1e-3}]
} -result {1 1}

test tone-partial {a 1.05 MHz tone in a 10 us window holds 10.5 periods} -body {
    measure::tone [waveform {1.05e6 1.0}] 1.05e6
} -returnCodes error -match glob -result {*whole number*}

test tone-whole {the same tone over 20 us, 21 periods, reads back} -body {
    format %.5f [measure::tone [waveform {1.05e6 1.0} 4001 20e-6] 1.05e6]
} -result 1.00000

test tone-uneven {samples must be uniform} -body {
    measure::tone [linsert [waveform {1e6 1} 100] 50 {5.01e-6 0}] 1e6
} -returnCodes error -match glob -result {*not uniform*}

test phase-margin-two-pole {T = 1000 / ((1 + s/p1)(1 + s/p2))} -body {
    set rows {}
    for {set i 0} {$i <= 500} {incr i} {
        set f [expr {10 * pow(10, $i / 50.0)}]
        set a [expr {1 + ($f / 1e3)**2}]
        set b [expr {1 + ($f / 1e6)**2}]
        set magnitude [expr {60 - 10 * log10($a) - 10 * log10($b)}]
        set phase [expr {-(atan($f / 1e3) + atan($f / 1e6)) * 180 / $::pi}]
        lappend rows [list $f $magnitude $phase]
    }
    lassign [measure::phase_margin $rows] crossing margin
    # exact: crossover 786 kHz, margin 51.8 deg
    list [expr {abs($crossing / 786.2e3 - 1) < 0.01}] [expr {abs($margin - 51.8) < 0.3}]
} -result {1 1}

test phase-margin-none {no crossover} -body {
    measure::phase_margin {{1 -1 0} {10 -2 -10}}
} -returnCodes error -match glob -result {*never falls*}

test table-read {two columns} -body {
    measure::read_table [scratch good.txt " 1.0e5 -0.5 \n 2.0e5 -0.7 "]
} -cleanup {removeFile good.txt} -result {{100000.0 -0.5} {200000.0 -0.7}}

test table-garbled {a word where a number should be} -body {
    measure::read_table [scratch bad.txt "1e5 -0.5\n2e5 nan-ish"]
} -cleanup {removeFile bad.txt} -returnCodes error -match glob -result {*not a number*}

test table-short-line {one column} -body {
    measure::read_table [scratch short.txt "1e5 -0.5\n2e5"]
} -cleanup {removeFile short.txt} -returnCodes error -match glob -result {*two columns*}

test table-missing {no file} -body {
    measure::read_table [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no table*}



test settle-decay {an exponential of 1 us from 100 mV reaches 10 mV at 2.30 us} -body {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend rows [list $t [expr {0.1 * exp(-$t / 1e-6)}]]
    }
    expr {abs([measure::settle $rows 0.01 0 10e-6] - 2.30e-6) < 0.02e-6}
} -result 1

test settle-negative {a negative excursion counts as much as a positive one} -body {
    expr {[measure::settle {{0 0} {1e-6 -0.02} {2e-6 0.0} {3e-6 0.0}} 0.01 0 3e-6] == 1e-6}
} -result 1

test settle-never {an exponential of 10 us from 100 mV is still at 37 mV after 10 us} -body {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend rows [list $t [expr {0.1 * exp(-$t / 10e-6)}]]
    }
    measure::settle $rows 0.01 0 10e-6
} -returnCodes error -match glob -result {*never settles}

test settle-short {a 3 us record against a 10 us window} -body {
    measure::settle {{0 0.05} {1e-6 0.0} {2e-6 0.0} {3e-6 0.0}} 0.01 0 10e-6
} -returnCodes error -match glob -result {the record ends at 3e-6, before 10e-6}

test settle-late {a record that starts after the window} -body {
    measure::settle {{2e-6 0.0} {3e-6 0.0} {10e-6 0.0}} 0.01 1e-6 10e-6
} -returnCodes error -match glob -result {the record starts at 2e-6, after 1e-6}

test settle-empty {no samples in the window} -body {
    measure::settle {{0 0} {10e-6 0}} 0.01 5e-6 6e-6
} -returnCodes error -match glob -result {no samples*}

test mean-ramp {a ramp from 0 to 1 V over 1 us has a mean of 0.75 V over its second half} -body {
    expr {abs([measure::mean {{0 0} {0.5e-6 0.5} {1e-6 1.0}} 0.5e-6 1e-6] - 0.75) < 1e-9}
} -result 1

test mean-weighted {a short spike weighs by its time, not by its samples} -body {
    set rows {{0 0} {1e-9 1.0} {2e-9 0} {1e-6 0}}
    expr {abs([measure::mean $rows 0 1e-6] - 1e-3) < 1e-9}
} -result 1

test mean-short {a record that ends before the span} -body {
    measure::mean {{0 0} {1e-6 0}} 0 2e-6
} -returnCodes error -match glob -result {the record does not cover*}

test mean-garbled {a row that is no number fails} -body {
    measure::mean {{0 0} {1e-6 x}} 0 1e-6
} -returnCodes error -match glob -result {not a number in '1e-6 x'}

# a step from 0.4 V to 0.5 V at 1 us, then an exponential of 1 us back towards 0.45 V
proc step_back {sign} {
    set rows {{0 0.4}}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {1e-6 + $i * 10e-9}]
        lappend rows [list $t [expr {0.45 + $sign * 0.05 * exp(-($t - 1e-6) / 1e-6)}]]
    }
    return $rows
}

test settle-final-decay {50 mV off a 0.45 V final value reaches 10 mV at 1.61 us} -body {
    expr {abs([measure::settle_final [step_back 1] 0.01 1e-6 11e-6 1e-6] - 1.609e-6) < 0.02e-6}
} -result 1

test settle-final-sign {an undershoot settles in the same time as an overshoot} -body {
    expr {abs([measure::settle_final [step_back -1] 0.01 1e-6 11e-6 1e-6] - 1.609e-6) < 0.02e-6}
} -result 1

test settle-final-not-absolute {a level far from zero that never moves has settled at once} -body {
    expr {[measure::settle_final {{0 0.4} {5e-6 0.4} {10e-6 0.4}} 0.01 0 10e-6 1e-6] == 0}
} -result 1

test settle-final-never {a ramp has no final value to settle to} -body {
    measure::settle_final {{0 0} {10e-6 0.1}} 0.001 0 10e-6 1e-6
} -returnCodes error -match glob -result {*never settles}

test settle-reference {an exponential of 1 us from 150 mV to 50 mV comes within 10 mV of 50 mV at 2.30 us} -body {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend rows [list $t [expr {0.05 + 0.1 * exp(-$t / 1e-6)}]]
    }
    list [expr {abs([measure::settle $rows 0.01 0 10e-6 0.05] - 2.30e-6) < 0.02e-6}] \
        [catch {measure::settle $rows 0.01 0 10e-6 -0.05}]
} -result {1 1}

# y1, and from t_step a kick of size that decays in 1 us, sampled every 5 ns to 20 us
proc kick {t_step y1 size} {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 5e-9}]
        set y [expr {$t < $t_step ? $y1 : $y1 + $size * exp(-($t - $t_step) / 1e-6)}]
        lappend rows [list $t $y]
    }
    return $rows
}

test final-ramp {the mean of y = t over the last 1 us of a 10 us ramp is 9.5 us, on uneven samples} -body {
    set rows {{0 0} {3e-6 3e-6} {9.2e-6 9.2e-6} {9.7e-6 9.7e-6} {10e-6 10e-6}}
    expr {abs([measure::final $rows 1e-6] - 9.5e-6) < 1e-15}
} -result 1

test final-step {a step to 0.4 V at 9.5 us of a 10 us record: half a microsecond at 0.4 V, 0.2 V} -body {
    set rows {{0 0} {9.5e-6 0} {9.5e-6 0.4} {10e-6 0.4}}
    list [format %.4f [measure::final $rows 1e-6]] [format %.4f [measure::final $rows 0.5e-6]]
} -result {0.2000 0.4000}

test final-short {a 1 us record has no mean over its last 2 us} -body {
    measure::final {{0 0} {1e-6 0}} 2e-6
} -returnCodes error -match glob -result {*less than the span*}

test final-garbled {a word where a number should be} -body {
    measure::final {{0 0} {1e-6 x} {2e-6 0}} 1e-6
} -returnCodes error -match glob -result {not a number*}

test final-backwards {time that falls} -body {
    measure::final {{0 0} {2e-6 0} {1e-6 0}} 1e-6
} -returnCodes error -match glob -result {time falls*}

test excursion-kick {a 60 mV kick at 10 us that decays in 1 us reads 60 mV from 9 us, 22 mV from 11 us} -body {
    set rows [kick 10e-6 0.46 0.06]
    list [format %.4f [measure::excursion $rows 9e-6 0.46]] [format %.4f [measure::excursion $rows 11e-6 0.46]]
} -result {0.0600 0.0221}

test excursion-sign {a dip of 80 mV counts over a rise of 30 mV, in either order} -body {
    set dip_first {{0 0.4} {1e-6 0.32} {2e-6 0.4} {3e-6 0.43} {4e-6 0.4}}
    set rise_first {{0 0.4} {1e-6 0.43} {2e-6 0.4} {3e-6 0.32} {4e-6 0.4}}
    list [format %.3f [measure::excursion $dip_first 0 0.4]] [format %.3f [measure::excursion $rise_first 0 0.4]]
} -result {0.080 0.080}

test excursion-before {what lies before t_from does not count} -body {
    format %.3f [measure::excursion {{0 0.9} {1e-6 0.9} {2e-6 0.41} {3e-6 0.4}} 2e-6 0.4]
} -result 0.010

test excursion-late {a record that starts after t_from} -body {
    measure::excursion {{2e-6 0.4} {3e-6 0.4}} 1e-6 0.4
} -returnCodes error -match glob -result {the record starts at 2e-6, after 1e-6}

test excursion-early {a record that ends before t_from} -body {
    measure::excursion {{0 0.4} {1e-6 0.4}} 2e-6 0.4
} -returnCodes error -match glob -result {the record ends at 1e-6, before 2e-6}

test excursion-garbled {a sample of one field} -body {
    measure::excursion {{0 0.4} {1e-6} {2e-6 0.4}} 0 0.4
} -returnCodes error -match glob -result {not a sample*}

test rise-ramp {a 0 to 1.2 V ramp over 1 us from 20 us passes 0.5 V at 20.4167 us} -body {
    format %.4f [expr {1e6 * [measure::rise {{0 0} {20e-6 0} {21e-6 1.2} {30e-6 1.2}} 0.5]}]
} -result 20.4167

test rise-not-fall {a record that starts high, falls and rises again gives the rise} -body {
    format %.1f [expr {1e6 * [measure::rise {{0 1.2} {1e-6 0} {2e-6 0} {3e-6 1.0}} 0.5]}]
} -result 2.5

test rise-never {a record that only falls} -body {
    measure::rise {{0 1.2} {1e-6 0}} 0.5
} -returnCodes error -match glob -result {never rises*}

test rise-garbled {a word in the record} -body {
    measure::rise {{0 0} {1e-6 high}} 0.5
} -returnCodes error -match glob -result {not a number*}

test worst-sign {the largest magnitude with its sign, in either order} -body {
    list [measure::worst {0.002 -0.005 0.004}] [measure::worst {0.004 -0.005 0.002}] \
        [measure::worst {-0.002 0.005}] [measure::worst {0.005 -0.002}]
} -result {-0.005 -0.005 0.005 0.005}

test worst-empty {no values} -body {
    measure::worst {}
} -returnCodes error -match glob -result {no values}

test worst-garbled {a word among the values} -body {
    measure::worst {0.001 nan? 0.002}
} -returnCodes error -match glob -result {not a number*}

test window-bounds {rows inside the window only} -body {
    measure::window {{0 1} {1 2} {2 3} {3 4}} 1 2
} -result {{1 2} {2 3}}

# loop gain tables of frequency, |T| in dB, phase in degrees
proc loop_table {name rows} {
    set lines {}
    foreach row $rows {
        lappend lines [join $row]
    }
    return [scratch $name [join $lines \n]]
}

# T = sign * 1000 / ((1 + s/p1)(1 + s/p2)), poles at 1 kHz and 1 MHz
proc two_pole {sign} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e4 * pow(10, $i / 100.0)}]
        set magnitude [expr {60 - 10 * log10(1 + ($f / 1e3)**2) - 10 * log10(1 + ($f / 1e6)**2)}]
        set phase [expr {-(atan($f / 1e3) + atan($f / 1e6)) * 180 / $::pi + ($sign < 0 ? 180 : 0)}]
        lappend rows [list $f $magnitude $phase]
    }
    return $rows
}

test loop-margin-two-pole {exact: crossover 786.2 kHz, margin 51.90 deg} -body {
    lassign [measure::loop_margin [loop_table two_pole.txt [two_pole 1]]] crossing margin
    list [expr {abs($crossing / 786.2e3 - 1) < 0.005}] [expr {abs($margin - 51.90) < 0.05}]
} -cleanup {removeFile two_pole.txt} -result {1 1}

test loop-margin-sign {positive feedback leaves 51.90 - 180 deg} -body {
    lassign [measure::loop_margin [loop_table inverted.txt [two_pole -1]]] crossing margin
    expr {abs($margin + 128.10) < 0.05}
} -cleanup {removeFile inverted.txt} -result 1

test loop-margin-worst {the least margin over every crossing, in either order} -body {
    set late [measure::loop_margin [loop_table late.txt {{1e6 10 -100} {2e6 -10 -100} {3e6 10 -150} {4e6 -10 -150}}]]
    set early [measure::loop_margin [loop_table early.txt {{1e6 10 -150} {2e6 -10 -150} {3e6 10 -100} {4e6 -10 -100}}]]
    list [format %.1f [lindex $late 1]] [format %.3g [lindex $late 0]] \
         [format %.1f [lindex $early 1]] [format %.3g [lindex $early 0]]
} -cleanup {removeFile late.txt; removeFile early.txt} -result {30.0 3.46e+06 30.0 1.41e+06}

test loop-margin-above {a table that ends above 0 dB may miss the crossover} -body {
    measure::loop_margin [loop_table flat.txt {{1e6 10 -90} {2e6 5 -95}}]
} -cleanup {removeFile flat.txt} -returnCodes error -match glob -result {*outside the table}

test loop-margin-below {a table that starts below 0 dB may miss the crossover} -body {
    measure::loop_margin [loop_table low.txt {{1e6 -1 -90} {2e6 2 -95} {3e6 -5 -120}}]
} -cleanup {removeFile low.txt} -returnCodes error -match glob -result {*outside the table}

test loop-margin-garbled {a word in the table} -body {
    measure::loop_margin [loop_table garbled.txt {{1e6 10 -90} {2e6 nan -95}}]
} -cleanup {removeFile garbled.txt} -returnCodes error -match glob -result {*not a number*}

test loop-margin-columns {two columns} -body {
    measure::loop_margin [loop_table narrow.txt {{1e6 10} {2e6 -5}}]
} -cleanup {removeFile narrow.txt} -returnCodes error -match glob -result {*three columns*}

test loop-margin-missing {no file} -body {
    measure::loop_margin [file join [temporaryDirectory] absent_loop.txt]
} -returnCodes error -match glob -result {no table*}


test spread-known {mean 3 and sample sigma sqrt(2.5) of 1 to 5} -body {
    lassign [measure::spread {1 2 3 4 5}] mean sigma
    expr {abs($mean - 3) < 1e-12 && abs($sigma - sqrt(2.5)) < 1e-12}
} -result 1

test spread-order {the same spread in either order, about a negative mean} -body {
    lassign [measure::spread {-2 -6}] mean1 sigma1
    lassign [measure::spread {-6 -2}] mean2 sigma2
    list $mean1 $mean2 [expr {abs($sigma1 - sqrt(8)) < 1e-12}] [expr {$sigma1 == $sigma2}]
} -result {-4.0 -4.0 1 1}

test spread-one {a single value has no spread} -body {
    measure::spread {1.0}
} -returnCodes error -match glob -result {*two values*}

test spread-garbled {a word among the numbers} -body {
    measure::spread {1.0 nan? 2.0}
} -returnCodes error -match glob -result {not a number*}
cleanupTests
