# Measurements on ngspice wrdata tables: frequency responses and sampled waveforms
package provide cretau::measure 1.0
namespace eval measure {}

# Two columns of numbers a line; anything else is an error
proc measure::read_table {path} {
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
        if {[llength $fields] < 2} {
            close $in
            error "$path:$line_number: expected two columns, got '$line'"
        }
        lassign $fields x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            close $in
            error "$path:$line_number: not a number in '$line'"
        }
        lappend rows [list [expr {double($x)}] [expr {double($y)}]]
    }
    close $in
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

# Gain in dB at f, interpolated linearly in log frequency
proc measure::gain_at {table f} {
    if {$f < [lindex $table 0 0]} {
        error "frequency $f outside the table"
    }
    set previous {}
    foreach row $table {
        lassign $row x y
        if {$x == $f} { return $y }
        if {$previous ne {} && $x > $f} {
            lassign $previous x0 y0
            set t [expr {log($f / $x0) / log($x / $x0)}]
            return [expr {$y0 + $t * ($y - $y0)}]
        }
        set previous $row
    }
    error "frequency $f outside the table"
}

# First falling crossing of ref_db - 3 above f_ref
proc measure::cutoff {table f_ref} {
    set level [expr {[gain_at $table $f_ref] - 3.0}]
    set previous {}
    foreach row $table {
        lassign $row x y
        if {$x < $f_ref} continue
        if {$previous ne {} && $y < $level} {
            lassign $previous x0 y0
            set t [expr {($level - $y0) / ($y - $y0)}]
            return [expr {$x0 * pow($x / $x0, $t)}]
        }
        set previous $row
    }
    error "no -3 dB point above $f_ref"
}

# Max minus min gain over [f_lo, f_hi], the ends interpolated
proc measure::ripple {table f_lo f_hi} {
    if {$f_hi <= $f_lo} {
        error "empty band $f_lo to $f_hi"
    }
    set low [gain_at $table $f_lo]
    set high [gain_at $table $f_hi]
    set top [expr {max($low, $high)}]
    set bottom [expr {min($low, $high)}]
    foreach row $table {
        lassign $row x y
        if {$x > $f_lo && $x < $f_hi} {
            set top [expr {max($top, $y)}]
            set bottom [expr {min($bottom, $y)}]
        }
    }
    return [expr {$top - $bottom}]
}

# Cutoff error, ripple and attenuation of one response, by the datasheet's definitions
proc measure::response {table f_programmed} {
    set f_ref [expr {0.025 * $f_programmed}]
    set reference [gain_at $table $f_ref]
    set fc [cutoff $table $f_ref]
    dict create \
        cutoff_hz $fc \
        error_pct [expr {abs($fc - $f_programmed) / $f_programmed * 100.0}] \
        ripple_db [ripple $table $f_ref [expr {0.9 * $fc}]] \
        atten_db [expr {$reference - [gain_at $table [expr {1.3125 * $fc}]]}]
}

# Amplitude of the component at f in uniformly sampled data, over whole periods of f
proc measure::tone {samples f} {
    set count [llength $samples]
    if {$count < 16} {
        error "too few samples ($count)"
    }
    set t0 [lindex $samples 0 0]
    set step [expr {([lindex $samples end 0] - $t0) / ($count - 1)}]
    if {$step <= 0} {
        error "time does not increase"
    }
    foreach row [lrange $samples 1 end] {
        if {abs([lindex $row 0] - $t0 - $step) > 1e-3 * $step} {
            error "samples are not uniform near [lindex $row 0]"
        }
        set t0 [lindex $row 0]
    }
    set t0 [lindex $samples 0 0]
    set periods [expr {$f * ([lindex $samples end 0] - $t0)}]
    if {round($periods) < 1 || abs($periods - round($periods)) > 1e-4} {
        error "the window holds [format %.4f $periods] periods of $f, not a whole number"
    }
    set re 0.0
    set im 0.0
    set w [expr {2.0 * acos(-1) * $f}]
    # the last sample closes the window, so it is left out
    foreach row [lrange $samples 0 end-1] {
        lassign $row t v
        set re [expr {$re + $v * cos($w * ($t - $t0))}]
        set im [expr {$im - $v * sin($w * ($t - $t0))}]
    }
    return [expr {2.0 * hypot($re, $im) / ($count - 1)}]
}

# Worse of the two third-order products against the weaker tone, in dBc
proc measure::im3 {samples f1 f2} {
    set fundamental [expr {min([tone $samples $f1], [tone $samples $f2])}]
    set product [expr {max([tone $samples [expr {2*$f1 - $f2}]], [tone $samples [expr {2*$f2 - $f1}]])}]
    if {$fundamental <= 0} {
        error "no fundamental"
    }
    return [expr {20.0 * log10($product / $fundamental)}]
}

# Phase margin from rows of frequency, |T| in dB, phase of T in degrees
proc measure::phase_margin {rows} {
    set previous {}
    foreach row $rows {
        lassign $row f magnitude phase
        if {$previous ne {} && $magnitude <= 0.0 && [lindex $previous 1] > 0.0} {
            lassign $previous f0 m0 p0
            set t [expr {$m0 / ($m0 - $magnitude)}]
            set crossing [expr {$p0 + $t * ($phase - $p0)}]
            return [list [expr {$f0 * pow($f / $f0, $t)}] [expr {180.0 + $crossing}]]
        }
        set previous $row
    }
    error "loop gain never falls through 0 dB"
}

# Time from t_from until y last leaves reference +-tolerance, in a record that covers t_from to t_to
proc measure::settle {rows tolerance t_from t_to {reference 0.0}} {
    if {[llength $rows] < 2} {
        error "no samples between $t_from and $t_to"
    }
    set slack [expr {1e-6 * ($t_to - $t_from)}]
    set start [lindex $rows 0 0]
    set end [lindex $rows end 0]
    if {$start > $t_from + $slack} {
        error "the record starts at $start, after $t_from"
    }
    if {$end < $t_to - $slack} {
        error "the record ends at $end, before $t_to"
    }
    set last $t_from
    set seen 0
    set outside 0
    foreach row $rows {
        lassign $row t y
        if {$t < $t_from} continue
        if {$t > $t_to} break
        incr seen
        set outside [expr {abs($y - $reference) > $tolerance}]
        if {$outside} {
            set last $t
        }
    }
    if {$seen < 2} {
        error "no samples between $t_from and $t_to"
    }
    if {$outside} {
        error "still outside $reference +-$tolerance at $last, the end of the window, so it never settles"
    }
    return [expr {$last - $t_from}]
}

# Rows of {t y} with numbers in both and time that never falls; anything else is an error
proc measure::check_record {rows} {
    if {[llength $rows] < 2} {
        error "a record needs two samples or more, got [llength $rows]"
    }
    set previous {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "not a sample of time and value: '$row'"
        }
        lassign $row t y
        if {![string is double -strict $t] || ![string is double -strict $y]} {
            error "not a number in '$row'"
        }
        if {$previous ne {} && $t < $previous} {
            error "time falls at $t"
        }
        set previous $t
    }
}

# Time-weighted mean of y over t_from to t_to, samples joined by straight lines, from a record that
# covers that span
proc measure::mean {rows t_from t_to} {
    check_record $rows
    if {!($t_to > $t_from)} {
        error "an empty span from $t_from to $t_to"
    }
    set slack [expr {1e-6 * ($t_to - $t_from)}]
    if {[lindex $rows 0 0] > $t_from + $slack || [lindex $rows end 0] < $t_to - $slack} {
        error "the record does not cover $t_from to $t_to"
    }
    set area 0.0
    set previous {}
    foreach row $rows {
        lassign $row t y
        if {$previous ne {}} {
            lassign $previous t0 y0
            set a [expr {max($t0, $t_from)}]
            set b [expr {min($t, $t_to)}]
            if {$b > $a} {
                set ya [expr {$y0 + ($y - $y0) * ($a - $t0) / ($t - $t0)}]
                set yb [expr {$y0 + ($y - $y0) * ($b - $t0) / ($t - $t0)}]
                set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
            }
        }
        set previous $row
    }
    return [expr {$area / ($t_to - $t_from)}]
}

# Mean of y over the last span of a record
proc measure::final {rows span} {
    check_record $rows
    if {$span <= 0} {
        error "span $span is not positive"
    }
    set end [lindex $rows end 0]
    set start [expr {$end - $span}]
    if {[lindex $rows 0 0] > $start} {
        error "the record holds [expr {$end - [lindex $rows 0 0]}] s, less than the span $span"
    }
    return [mean $rows $start $end]
}

# Time from t_from until y last leaves +-tolerance of its final value, the mean of its last span
# before t_to
proc measure::settle_final {rows tolerance t_from t_to span} {
    return [settle $rows $tolerance $t_from $t_to [mean $rows [expr {$t_to - $span}] $t_to]]
}

# Largest distance of y from reference over the samples from t_from to the end of the record
proc measure::excursion {rows t_from reference} {
    check_record $rows
    if {[lindex $rows 0 0] > $t_from} {
        error "the record starts at [lindex $rows 0 0], after $t_from"
    }
    if {[lindex $rows end 0] <= $t_from} {
        error "the record ends at [lindex $rows end 0], before $t_from"
    }
    set largest 0.0
    foreach row $rows {
        lassign $row t y
        if {$t >= $t_from} {
            set largest [expr {max($largest, abs($y - $reference))}]
        }
    }
    return $largest
}

# First time y rises through level, interpolated between samples
proc measure::rise {rows level} {
    check_record $rows
    set previous {}
    foreach row $rows {
        lassign $row t y
        if {$previous ne {}} {
            lassign $previous t0 y0
            if {$y0 < $level && $y >= $level} {
                return [expr {$t0 + ($t - $t0) * ($level - $y0) / ($y - $y0)}]
            }
        }
        set previous $row
    }
    error "never rises through $level"
}

# The value of largest magnitude, with its sign
proc measure::worst {values} {
    if {[llength $values] < 1} {
        error "no values"
    }
    set worst {}
    foreach x $values {
        if {![string is double -strict $x]} {
            error "not a number: $x"
        }
        if {$worst eq {} || abs($x) > abs($worst)} {
            set worst $x
        }
    }
    return $worst
}

# Rows of {t y} with t in [t_from, t_to]
proc measure::window {rows t_from t_to} {
    set kept {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $t_from && $t <= $t_to} {
            lappend kept $row
        }
    }
    return $kept
}

# Least phase margin over every 0 dB crossing of a loop gain, from a table of frequency, |T| in dB and
# the phase of T in degrees. Returns that crossing's frequency and the margin, wrapped into (-180, 180].
proc measure::loop_margin {path} {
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
        if {[llength $fields] != 3} {
            close $in
            error "$path:$line_number: expected three columns, got '$line'"
        }
        set row {}
        foreach field $fields {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                close $in
                error "$path:$line_number: not a number in '$line'"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    close $in
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    if {[lindex $rows 0 1] <= 0.0 || [lindex $rows end 1] >= 0.0} {
        error "$path: |T| must start above and end below 0 dB, or a crossover may lie outside the table"
    }
    set worst {}
    set previous {}
    foreach row $rows {
        lassign $row f magnitude phase
        if {$previous ne {}} {
            lassign $previous f0 m0 p0
            if {$f <= $f0} {
                error "$path: frequency does not increase at $f"
            }
            if {($m0 > 0.0) != ($magnitude > 0.0)} {
                set t [expr {$m0 / ($m0 - $magnitude)}]
                set margin [expr {180.0 + $p0 + $t * ($phase - $p0)}]
                set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
                if {$worst eq {} || $margin < [lindex $worst 1]} {
                    set worst [list [expr {$f0 * pow($f / $f0, $t)}] $margin]
                }
            }
        }
        set previous $row
    }
    return $worst
}

# Mean and sample standard deviation of a list of numbers
proc measure::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs two values or more, got [llength $values]"
    }
    foreach x $values {
        if {![string is double -strict $x]} {
            error "not a number: $x"
        }
    }
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + ($x - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}
