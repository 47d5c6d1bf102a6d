# Datasheet table from sign-off figures: rows of the configurations, values of a run
package provide cretau::datasheet 1.0
namespace eval datasheet {
    variable corners {tt slow fast}
}

proc datasheet::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# [[spec]] tables of a TOML file: name, figure, about, unit, min, max, stretch, samples
proc datasheet::specs {path} {
    set rows {}
    set inside 0
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows $current
            }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$line_number: not a key and value: '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[string is double -strict $value] || $value in {true false}} {
            dict set current $key $value
        } elseif {[string index $value 0] eq "\["} {
            dict set current $key [regexp -all -inline {[^\s\[\],"]+} $value]
        } else {
            error "$path:$line_number: value not understood: '$line'"
        }
    }
    if {$inside} {
        lappend rows $current
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path: a \[\[spec\]\] without $key"
            }
        }
    }
    return $rows
}

# Values of spec/values.csv: dict row -> list of {where value unit netlist}
proc datasheet::values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$line_number: expected five fields, got '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path:$line_number: not a number in '$line'"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    if {[dict size $values] == 0} {
        error "$path: no values"
    }
    return $values
}

# Least, typical (first tt value) and greatest over corners and samples, with the least and greatest places
proc datasheet::summary {entries} {
    set least {}
    set greatest {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        if {$least eq {} || $value < [lindex $least 0]} {
            set least [list $value $where]
        }
        if {$greatest eq {} || $value > [lindex $greatest 0]} {
            set greatest [list $value $where]
        }
        if {$typical eq {} && $where eq "tt"} {
            set typical $value
        }
    }
    return [dict create least $least greatest $greatest typical $typical]
}

proc datasheet::number {value} {
    if {$value eq {}} {
        return ""
    }
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

proc datasheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "≥ [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "≤ [dict get $spec max]"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        lappend parts "stretch"
    }
    return [join $parts ", "]
}

# Where the figures come from: the netlists that sign-off names, or the model
proc datasheet::source {spec entries} {
    if {[lindex [split [dict get $spec figure] .] 0] eq "model"} {
        return [expr {[dict get $spec name] eq "model_agreement" ? "model against transistors" : "model"}]
    }
    set kinds {}
    foreach entry $entries {
        set kind [lindex $entry 3]
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    return [join [lsort $kinds] ", "]
}

# Markdown table of every row: least, typical and greatest over corners and samples
proc datasheet::table {specs values run} {
    set lines [list "| Row | Limit | Least | Typical | Greatest | Unit | From | Run |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach spec $specs {
        set name [dict get $spec name]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        if {![dict exists $values $name]} {
            lappend lines "| $about | [limit $spec] | not measured | | | $unit | | $run |"
            continue
        }
        set entries [dict get $values $name]
        set summary [summary $entries]
        lassign [dict get $summary least] low low_where
        lassign [dict get $summary greatest] high high_where
        lappend lines [format "| %s | %s | %s (%s) | %s | %s (%s) | %s | %s | %s |" $about [limit $spec] \
            [number $low] $low_where [number [dict get $summary typical]] [number $high] $high_where \
            $unit [source $spec $entries] $run]
    }
    return [join $lines \n]
}

# Replace the text between the two marker lines of a document
proc datasheet::splice {document begin end text} {
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first} {
        error "markers '$begin' and '$end' not found in order"
    }
    set head [string range $document 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $document $last end]
    return "$head\n$text\n$tail"
}
