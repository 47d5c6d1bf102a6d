# Unit counts of rppd resistor strings in an extracted netlist
package provide cretau::strings 1.0
namespace eval strings {}

# SPICE number with an optional scale suffix
proc strings::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> value scale]} {
        error "not a number: $text"
    }
    if {$scale ne {}} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return [expr {double($value)}]
}

# Lines of one subcircuit, continuations joined, as {line_number text} pairs
proc strings::subcircuit {text name} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set body {}
    set inside 0
    foreach pair $lines {
        set words [regexp -all -inline {\S+} [lindex $pair 1]]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
            }
        } elseif {$first eq ".ends"} {
            return $body
        } else {
            lappend body $pair
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    error "no subcircuit $name in the netlist"
}

# One rppd line as {name a b l w}; the body node is not read
proc strings::resistor {number line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    set parameters [dict create]
    foreach word $words {
        if {[string first = $word] < 0} {
            lappend nodes $word
        } elseif {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "line $number: cannot read $word in: $line"
        } else {
            dict set parameters [string tolower $key] $value
        }
    }
    if {[llength $nodes] != 5 || ![string equal -nocase [lindex $nodes end] rppd]
            || ![string match -nocase x* [lindex $nodes 0]]} {
        error "line $number: not an rppd instance with two ends and a body: $line"
    }
    foreach key {l w} {
        if {![dict exists $parameters $key]} {
            error "line $number: no $key in: $line"
        }
        if {[catch {number [dict get $parameters $key]} value]} {
            error "line $number: $value in: $line"
        }
        dict set parameters $key $value
    }
    # a multiplier or bends would make the device more than one unit
    foreach {key plain} {m 1 b 0} {
        if {[dict exists $parameters $key]} {
            if {[catch {number [dict get $parameters $key]} value]} {
                error "line $number: $value in: $line"
            }
            if {$value != $plain} {
                error "line $number: $key=[dict get $parameters $key] on a unit resistor: $line"
            }
        }
    }
    return [list [lindex $nodes 0] [string tolower [lindex $nodes 1]] [string tolower [lindex $nodes 2]] \
        [dict get $parameters l] [dict get $parameters w]]
}

# Units in series between the two end nets of each string, given as {name {end end} ...}, with the
# unit's length and width in metres. Returns a dict of units and of shorted units by string, and the
# count of dummies, which have both ends on ground.
proc strings::count {text subcircuit strings {unit {3.6e-6 1e-6}} {ground vss}} {
    lassign $unit length width
    set ground [string tolower $ground]

    # every rppd of the subcircuit
    set resistors {}
    foreach pair [subcircuit $text $subcircuit] {
        lassign $pair number line
        if {[string index [string trimleft $line] 0] eq "*"} continue
        if {[regexp -nocase {(^|\s)rppd(\s|$)} $line]} {
            lassign [resistor $number $line] name a b l w
            if {abs($l / $length - 1) > 1e-6 || abs($w / $width - 1) > 1e-6} {
                error "$name on line $number is not the unit size: l=$l w=$w"
            }
            lappend resistors [list $name $a $b]
        }
    }

    # dummies, shorted units and the nets of the others
    set dummies 0
    set loops {}
    array set on {}
    set index 0
    foreach resistor $resistors {
        lassign $resistor name a b
        if {$a eq $ground && $b eq $ground} {
            incr dummies
        } elseif {$a eq $b} {
            lappend loops $index
        } else {
            lappend on($a) $index
            lappend on($b) $index
        }
        incr index
    }

    set ends {}
    foreach {string pair} $strings {
        if {[llength $pair] != 2} {
            error "string $string needs two end nets, not: $pair"
        }
        lappend ends {*}[string tolower $pair]
    }

    # walk from the first end through nets that join exactly two units
    set used {}
    set units [dict create]
    set shorted [dict create]
    set nets [dict create]
    foreach {string pair} $strings {
        lassign [string tolower $pair] first last
        if {$first eq $last} {
            error "string $string starts and ends on $first"
        }
        foreach net [list $first $last] {
            if {![info exists on($net)]} {
                error "string $string: end net $net is on no resistor"
            }
        }
        set found {}
        set others {}
        foreach start $on($first) {
            set resistor $start
            set net $first
            set path {}
            set inner {}
            while 1 {
                lappend path $resistor
                lassign [lindex $resistors $resistor] name a b
                set net [expr {$a eq $net ? $b : $a}]
                if {$net eq $last} {
                    lappend found [list $path $inner]
                    break
                }
                if {$net eq $first} {
                    lappend others "loops back to $first at [lindex $resistors $resistor 0]"
                    break
                }
                if {[lsearch -exact $ends $net] >= 0} {
                    lappend others "ends on $net"
                    break
                }
                set next [lsearch -all -inline -exact -not $on($net) $resistor]
                if {[llength $next] != 1} {
                    set branches [llength $on($net)]
                    lappend others [expr {$branches > 2 ? "branches at $net into $branches units"
                        : "stops at $net after [lindex $resistors $resistor 0]"}]
                    break
                }
                lappend inner $net
                set resistor [lindex $next 0]
            }
        }
        if {[llength $found] == 0} {
            error "string $string: no series path from $first to $last; from $first it [join [lsort -unique $others] {, }]"
        }
        if {[llength $found] > 1} {
            error "string $string: [llength $found] parallel paths from $first to $last"
        }
        lassign [lindex $found 0] path inner
        foreach resistor $path {
            if {[lsearch -exact $used $resistor] >= 0} {
                error "string $string: [lindex $resistors $resistor 0] is in another string too"
            }
            lappend used $resistor
        }
        dict set units $string [llength $path]
        dict set shorted $string 0
        foreach net [concat $first $last $inner] {
            dict lappend nets $net $string
        }
    }

    # A unit with both ends on one net carries no current. It counts against the one string whose
    # net it sits on, so that a short reads as a unit missing from the string, not as a broken netlist.
    foreach resistor $loops {
        lassign [lindex $resistors $resistor] name net
        set owners [expr {[dict exists $nets $net] ? [lsort -unique [dict get $nets $net]] : {}}]
        if {[llength $owners] != 1} {
            error "shorted unit $name on net $net belongs to [expr {$owners eq {} ? "no string" : "strings [join $owners {, }]"}]"
        }
        dict incr shorted [lindex $owners 0]
        lappend used $resistor
    }

    set index 0
    foreach resistor $resistors {
        lassign $resistor name a b
        if {!($a eq $ground && $b eq $ground) && [lsearch -exact $used $index] < 0} {
            error "$name between $a and $b belongs to no string"
        }
        incr index
    }
    return [dict create units $units shorted $shorted dummies $dummies]
}

# An extracted subcircuit is flat: it instantiates no subcircuit of the same netlist and holds its rppd itself
proc strings::extracted {text subcircuit} {
    set defined {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend defined [string tolower $name]
    }
    set resistors 0
    foreach pair [subcircuit $text $subcircuit] {
        set words {}
        foreach word [regexp -all -inline {\S+} [lindex $pair 1]] {
            if {[string first = $word] < 0} {lappend words [string tolower $word]}
        }
        if {![string match x* [lindex $words 0]]} continue
        if {[lsearch -exact $defined [lindex $words end]] >= 0} {
            error "$subcircuit instantiates [lindex $words end], defined in the same netlist: not an extracted layout"
        }
        if {[lindex $words end] eq "rppd"} {incr resistors}
    }
    if {$resistors == 0} {
        error "$subcircuit holds no rppd of its own: not an extracted layout"
    }
}
