# Block figures for the real-number model, from ngspice values and tables
package provide cretau::blocks 1.0
namespace eval blocks {
    variable pi [expr {acos(-1)}]
}

# A decimal real, finite; anything else is an error
proc blocks::number {value what} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "$what is not a number: '$value'"
    }
    set value [expr {double($value)}]
    if {abs($value) > 1e300} {
        error "$what is not finite: $value"
    }
    return $value
}

# Rows of exactly count numbers; anything else is an error
proc blocks::read_columns {path count} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set in [open $path]
    set rows {}
    set line_number 0
    while {[gets $in line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            close $in
            error "$path:$line_number: expected $count columns, got '$line'"
        }
        set row {}
        foreach field $fields {
            if {[catch {number $field "$path:$line_number"} value]} {
                close $in
                error $value
            }
            lappend row $value
        }
        lappend rows $row
    }
    close $in
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

# Capacitance and series time constant of Y = s C / (1 + s tau) at frequency f
proc blocks::series_rc {re im f} {
    variable pi
    set re [number $re "admittance, real part"]
    set im [number $im "admittance, imaginary part"]
    set magnitude [expr {$re * $re + $im * $im}]
    if {$magnitude == 0 || $im <= 0} {
        error "admittance $re + j$im is not capacitive"
    }
    # 1/Y = tau/C + 1/(s C)
    set z_re [expr {$re / $magnitude}]
    set z_im [expr {-$im / $magnitude}]
    set c [expr {-1.0 / (2 * $pi * $f * $z_im)}]
    return [dict create c $c tau [expr {$z_re * $c}]]
}

# Capacitance of an array at a code, from its value at code 0 followed by what each bit adds
proc blocks::at_code {steps code} {
    if {$code < 0 || $code >= (1 << ([llength $steps] - 1))} {
        error "code $code outside the [expr {[llength $steps] - 1}] bits given"
    }
    set c [lindex $steps 0]
    for {set k 1} {$k < [llength $steps]} {incr k} {
        if {($code >> ($k - 1)) & 1} {
            set c [expr {$c + [lindex $steps $k]}]
        }
    }
    return $c
}

# Ramp slope over its ideal vref / (N R_t C_t)
proc blocks::ramp_ratio {slope vref rt ct mirror} {
    foreach value [list $slope $vref $rt $ct $mirror] {
        if {!($value > 0)} {
            error "ramp ratio from a value that is not positive: $value"
        }
    }
    return [expr {$slope * $mirror * $rt * $ct / $vref}]
}

# DC gain, unity-gain frequency and second pole from rows of frequency, real and imaginary gain,
# and with a band frequency the gain-bandwidth |A| f there. The phase is unwrapped and taken
# against the first row, so an inverting gain reads the same.
proc blocks::ota_gain {rows {band_frequency {}}} {
    variable pi
    set previous {}
    set phase0 {}
    set gbw {}
    foreach row $rows {
        lassign $row f re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "zero gain at $f Hz"
        }
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous eq {}} {
            set a0 $magnitude
            if {$a0 <= 1} {
                error "gain of $a0 at $f Hz, not above 1"
            }
            set phase0 $phase
            set lag 0.0
        } else {
            lassign $previous f0 m0 lag0 raw0
            if {$f <= $f0} {
                error "frequency does not increase at $f Hz"
            }
            set step [expr {$phase - $raw0}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set lag [expr {$lag0 - $step}]
            if {$band_frequency ne {} && $gbw eq {} && $f0 <= $band_frequency && $f >= $band_frequency} {
                set t [expr {log($band_frequency / $f0) / log($f / $f0)}]
                set gbw [expr {$band_frequency * $m0 * pow($magnitude / $m0, $t)}]
            }
            if {$m0 >= 1 && $magnitude < 1} {
                set t [expr {log($m0) / (log($m0) - log($magnitude))}]
                set fu [expr {$f0 * pow($f / $f0, $t)}]
                set lag_u [expr {$lag0 + $t * ($lag - $lag0)}]
                if {$band_frequency ne {} && $gbw eq {}} {
                    error "no gain at $band_frequency Hz in the table"
                }
                if {$lag_u <= 90 || $lag_u >= 180} {
                    error "phase lag of $lag_u deg at the unity-gain frequency, outside 90 to 180"
                }
                set f2 [expr {$fu / tan(($lag_u - 90) * $pi / 180)}]
                if {$band_frequency ne {}} {
                    return [dict create a0 $a0 fu $fu f2 $f2 gbw $gbw]
                }
                return [dict create a0 $a0 fu $fu f2 $f2]
            }
        }
        set previous [list $f $magnitude $lag $phase]
    }
    error "gain never falls through 1"
}

# Least-squares fit of vid = c0 + vout/a0 + b3 vout^3 over |vout| <= span, from rows of vout and vid
proc blocks::cubic_fit {rows span} {
    set sums [lrepeat 7 0.0]
    set moments [lrepeat 4 0.0]
    set count 0
    set low 0
    set high 0
    foreach row $rows {
        lassign $row x y
        if {abs($x) > $span} continue
        incr count
        if {$x < -0.5 * $span} { incr low }
        if {$x > 0.5 * $span} { incr high }
        set basis [list 1.0 $x [expr {$x ** 3}]]
        foreach i {0 1 2} {
            lset moments $i [expr {[lindex $moments $i] + [lindex $basis $i] * $y}]
        }
        for {set k 0} {$k <= 6} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $x ** $k}]
        }
    }
    if {$count < 6 || $low < 2 || $high < 2} {
        error "too few points across +-$span V for a cubic fit ($count, $low below, $high above)"
    }
    # normal equations in the powers 0, 1 and 3
    set powers {0 1 3}
    set matrix {}
    foreach i $powers {
        set line {}
        foreach j $powers {
            lappend line [lindex $sums [expr {$i + $j}]]
        }
        lappend matrix $line
    }
    set solution [solve3 $matrix [lrange $moments 0 2]]
    lassign $solution c0 c1 b3
    if {$c1 <= 0} {
        error "fitted linear term $c1 is not positive: vid and vout have opposite signs"
    }
    return [dict create c0 $c0 a0 [expr {1.0 / $c1}] b3 $b3]
}

# Gaussian elimination with partial pivoting, three unknowns
proc blocks::solve3 {matrix vector} {
    set a {}
    foreach line $matrix value $vector {
        lappend a [concat $line $value]
    }
    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $a $r $col]) > abs([lindex $a $pivot $col])} {
                set pivot $r
            }
        }
        if {[lindex $a $pivot $col] == 0} {
            error "singular fit"
        }
        set swap [lindex $a $col]
        lset a $col [lindex $a $pivot]
        lset a $pivot $swap
        for {set r [expr {$col + 1}]} {$r < 3} {incr r} {
            set factor [expr {[lindex $a $r $col] / [lindex $a $col $col]}]
            for {set c $col} {$c < 4} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] - $factor * [lindex $a $col $c]}]
            }
        }
    }
    set x {0.0 0.0 0.0}
    for {set r 2} {$r >= 0} {incr r -1} {
        set sum [lindex $a $r 3]
        for {set c [expr {$r + 1}]} {$c < 3} {incr c} {
            set sum [expr {$sum - [lindex $a $r $c] * [lindex $x $c]}]
        }
        lset x $r [expr {$sum / [lindex $a $r $r]}]
    }
    return $x
}

# First-order time constant with the same settling time as a step from t0, from rows of t and v:
# the last time the waveform lies more than tolerance of the step from its final value, over
# ln(1/tolerance). The final value is the mean of the window's last fifth, which must lie within
# the tolerance band.
proc blocks::settling_tau {rows t0 tolerance} {
    set kept {}
    foreach row $rows {
        if {[lindex $row 0] >= $t0} {
            lappend kept $row
        }
    }
    if {[llength $kept] < 10} {
        error "fewer than ten samples after $t0 s"
    }
    set start [lindex $kept 0 1]
    set t_end [lindex $kept end 0]
    set tail_from [expr {$t_end - 0.2 * ($t_end - $t0)}]
    set tail {}
    foreach row $kept {
        if {[lindex $row 0] >= $tail_from} {
            lappend tail [lindex $row 1]
        }
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set step [expr {$final - $start}]
    if {abs($step) < 1e-6} {
        error "no step after $t0 s: from $start to $final"
    }
    set band [expr {$tolerance * abs($step)}]
    set spread [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    if {$spread > $band} {
        error "not settled: the last fifth of the window moves by [format %.3g [expr {100 * $spread / abs($step)}]] % of the step"
    }
    set settled $t0
    set previous {}
    foreach row $kept {
        lassign $row t v
        set distance [expr {abs($v - $final)}]
        if {$distance > $band} {
            set settled $t
        } elseif {$previous ne {} && $settled == [lindex $previous 0]} {
            # crossing into the band, interpolated
            lassign $previous t_prev d_prev
            set settled [expr {$t_prev + ($d_prev - $band) / ($d_prev - $distance) * ($t - $t_prev)}]
        }
        set previous [list $t $distance]
    }
    return [expr {($settled - $t0) / log(1.0 / $tolerance)}]
}

# Worst cutoff error in percent over {model transistor} pairs of cutoffs
proc blocks::worst_error {pairs} {
    if {$pairs eq {}} {
        error "no cutoffs to compare"
    }
    set worst {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "expected a model and a transistor cutoff, got '$pair'"
        }
        lassign $pair model transistor
        set model [number $model "model cutoff"]
        set transistor [number $transistor "transistor cutoff"]
        if {$transistor <= 0 || $model <= 0} {
            error "cutoff of $model Hz against $transistor Hz"
        }
        set error [expr {abs($model - $transistor) / $transistor * 100.0}]
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Figures of the model's output: every 'name = value' line, each value a number, the required
# names present. Lines with no '=' (simulator notes) pass.
proc blocks::model_figures {text required} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![string match *=* $line]} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "garbled model output line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "model printed $name twice"
        }
        dict set figures $name [number $value "model figure $name"]
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "model printed no $name"
        }
    }
    return $figures
}

# Codes {q1c1 N ...} of a band (4m or 1m) from the model's figures code_<band>_q<k><array>
proc blocks::model_codes {figures band arrays} {
    set codes [dict create]
    foreach k {1 2 3} {
        foreach {array bits} $arrays {
            set name code_${band}_q$k$array
            if {![dict exists $figures $name]} {
                error "model printed no $name"
            }
            set value [dict get $figures $name]
            if {$value != round($value) || $value < 0 || $value >= (1 << $bits)} {
                error "$name = $value is not a $bits-bit code"
            }
            dict set codes q$k$array [expr {int(round($value))}]
        }
    }
    return $codes
}

# Parameter file: a comment line, then one 'name value' a line
proc blocks::write_params {path comment params} {
    set lines [list "# $comment"]
    dict for {name value} $params {
        if {![regexp {^\w+$} $name]} {
            error "bad parameter name '$name'"
        }
        lappend lines "$name [format %.6e [number $value "parameter $name"]]"
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}
