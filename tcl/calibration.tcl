# One calibration count of the front end with the controller, and the filter decks around it
package provide cretau::calibration 1.0
source [file join [file dirname [file normalize [info script]]] bench.tcl]
namespace eval calibration {
    variable arrays {c1 7 c2 7 cz 7 ld 5}
    # read-out times: nominal codes of each band during the start-up wait, then the written ones;
    # with the reset released at 0.25 us, a count of 265 ends by 27.4 us
    variable reads {nominal_1m 4e-6 nominal_4m 6e-6 written_4m 27.75e-6 written_1m 28.5e-6}
    # points a decade of the filter responses: a straight line between two points 0.77 % apart reads
    # the -3 dB point of this filter within 0.02 % (0.1 to 0.3 % low at 60 a decade)
    variable per_decade 300
}

# Every code node, as named at the cretau ports
proc calibration::nodes {} {
    variable arrays
    set nodes {}
    foreach q {1 2 3} {
        foreach {array bits} $arrays {
            for {set k 0} {$k < $bits} {incr k} {
                lappend nodes q$q${array}_$k
            }
        }
    }
    return $nodes
}

# Code values {q1c1 95 ...} from bit levels {q1c1_0 1.2 ...}
proc calibration::decode {levels supply} {
    variable arrays
    set codes [dict create]
    foreach q {1 2 3} {
        foreach {array bits} $arrays {
            set value 0
            for {set k 0} {$k < $bits} {incr k} {
                set node q$q${array}_$k
                if {![dict exists $levels $node]} {
                    error "no level for $node"
                }
                set level [dict get $levels $node]
                if {$level > 0.9 * $supply} {
                    incr value [expr {1 << $k}]
                } elseif {$level > 0.1 * $supply} {
                    error "$node sits at $level V, neither 0 nor 1"
                }
            }
            dict set codes q$q$array $value
        }
    }
    return $codes
}

# .param lines for a code set and band
proc calibration::params {codes band} {
    set words [list band=$band]
    dict for {name value} $codes {
        lappend words $name=$value
    }
    return ".param [join $words]"
}

# alter lines that set the code and band sources of benches/common/codeset.spice for a code set
# and band: a source takes a new value without the netlist being parsed again, as alterparam needs
proc calibration::alter {codes band supply} {
    variable arrays
    set lines [list "alter vband dc = [expr {$band ? $supply : 0}]"]
    dict for {name value} $codes {
        if {![regexp {^q[123](.+)$} $name -> array] || ![dict exists $arrays $array]} {
            error "no code array $name"
        }
        set bits [dict get $arrays $array]
        if {$value < 0 || $value >= (1 << $bits)} {
            error "code $name = $value out of its $bits bits"
        }
        for {set k 0} {$k < $bits} {incr k} {
            lappend lines "alter v${name}_$k dc = [expr {($value >> $k) & 1 ? $supply : 0}]"
        }
    }
    return [join $lines \n]
}

# The count: 30 mVpp at 32 MHz on vdd, band moved during the wait and after cal_done
proc calibration::count {dir} {
    variable reads
    set supply [bench::corner vdd 1.2]
    set nodes [concat cal_done cal_fail count8 count7 count6 count5 count4 count3 count2 count1 count0 [nodes]]
    set deck [list "Cretau calibration count" [bench::preamble] [bench::project_file benches/common/ctrl.spice] {
* supply with 30 mVpp at 32 MHz, reference through 1 kohm, bias current
vsup vdd 0 dc {vdd} sin({vdd} 0.015 32meg)
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iref vdd ibias {ibias}
* bias outputs of the absent OTAs tied off at their rail
xbias ibias 0 0 0 0 0 0 ib7 0 vdd 0 bias
xcal vref ib7 cal_en cal_rst cmp vcm vfb vfb vdd 0 calfe

* the six CMFB inputs on vcm, as the filter loads it
ccm vcm 0 50f

* clock as a triangle, edges at its corners (benches/common/ctrl.spice), reset and band
vclock clock 0 pwl(0 {vdd} 15.625n 0 31.25n {vdd}) r=0
rclk clock clk 50
vrst rst_n 0 pwl(0 0 0.25u 0 0.252u {vdd})
vband band 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 28u 0 28.002u {vdd})
.options method=gear klu
.control
set num_threads=1}]
    # only the read-out nodes: saving every node took four times the memory
    lappend deck "save [join $nodes]" {tran 1n 28.55u 0 4n
meas tran done_us when v(cal_done)=0.5 rise=1
let done = done_us * 1e6
echo "done_us = $&done"}
    foreach {label time} $reads {
        foreach node $nodes {
            lappend deck "meas tran ${label}_$node find v($node) at=$time" "echo \"${label}_$node = \$&${label}_$node\""
        }
    }
    lappend deck .endc .end
    set values [bench::values [bench::ngspice $dir count [join $deck \n]]]

    set result [dict create done_us [dict get $values done_us]]
    foreach {label time} $reads {
        set levels [dict create]
        foreach node $nodes {
            dict set levels $node [dict get $values ${label}_$node]
        }
        dict set result $label [decode $levels $supply]
    }
    set last [dict create]
    foreach node $nodes {
        dict set last $node [dict get $values written_1m_$node]
    }
    if {[dict get $values written_4m_cal_done] < 0.9 * $supply} {
        error "cal_done not set by the first read-out of the written codes, [dict get $reads written_4m] s"
    }
    set nt 0
    for {set k 8} {$k >= 0} {incr k -1} {
        set nt [expr {2 * $nt + ([dict get $last count$k] > 0.5 * $supply)}]
    }
    dict set result count $nt
    dict set result fail [expr {[dict get $last cal_fail] > 0.5 * $supply}]
    return $result
}

# The filter with the front end idle, in the shared harness, with the bench's own input sources
proc calibration::harness {title temperature sources} {
    return [join [list $title [bench::preamble $temperature] \
        [bench::project_file benches/common/cretau_ports.spice] \
        [bench::project_file benches/common/codeset.spice] \
        "vsup vdd 0 {vdd}" \
        [bench::project_file benches/common/harness.spice] \
        [bench::nodeset] $sources] \n]
}

# Driven 1 V differential through the harness's 100 ohm a side
proc calibration::filter_deck {title temperature} {
    return [harness $title $temperature {
vip ip 0 dc {vicm} ac 0.5
vin in 0 dc {vicm} ac -0.5}]
}

# AC sweep of a band's response, {points-a-decade start stop}: from half the reference frequency,
# 0.025 fc, to the top of the plotted range
proc calibration::sweep {band} {
    variable per_decade
    if {$band ni {0 1}} {
        error "band $band is neither 0 (4 MHz) nor 1 (1 MHz)"
    }
    return [list $per_decade [expr {$band ? 12.5e3 : 50e3}] 20e6]
}

# Gain tables of the filter, one per {label codes band}
proc calibration::responses {dir name temperature cases} {
    set supply [bench::corner vdd 1.2]
    # the direct Newton iteration never reaches the filter's operating point: straight to gmin stepping.
    # With 1 Tohm from every node, gmin and source stepping both failed at slow and fast for some code
    # sets; 10 Gohm (40 pA at the common mode) converges at every corner and moves the cutoff by 2e-5.
    set deck [list [filter_deck "Cretau filter response" $temperature] \
        [params [lindex $cases 1] [lindex $cases 2]] \
        ".options method=gear klu noopiter rshunt=1e10" ".control" "set num_threads=1" "save outp outn"]
    set tables {}
    foreach {label codes band} $cases {
        if {$tables ne {}} {
            lappend deck [alter $codes $band $supply]
        }
        lappend deck "ac dec [join [sweep $band]]" "let g = db(v(outp) - v(outn))" "wrdata ${name}_$label.txt g" "destroy all"
        lappend tables $label [file join $dir ${name}_$label.txt]
    }
    lappend deck .endc .end
    bench::ngspice $dir $name [join $deck \n]
    return $tables
}

# Input-referred noise in nV/rtHz at one frequency, referred to a unit differential input:
# the deck's circuit takes ip and in and gives outp and outn
proc calibration::input_noise {dir name circuit frequency} {
    set deck [join [list $circuit {
vicm icm 0 {vicm}
vdiff diff 0 dc 0 ac 1
eip ip icm diff 0 0.5
ein in icm diff 0 -0.5
.options sparse
.control
set num_threads=1} \
        "noise v(outp, outn) vdiff lin 1 $frequency $frequency" {setplot noise1
let vn = inoise_spectrum * 1e9
echo "vn_in_nv = $&vn"
.endc
.end}] \n]
    set values [bench::values [bench::ngspice $dir $name $deck]]
    if {![dict exists $values vn_in_nv]} {
        error "no input noise in the $name log"
    }
    set vn [dict get $values vn_in_nv]
    if {!($vn > 0)} {
        error "input noise of $vn nV/rtHz in $name: no path from the input to the outputs"
    }
    return $vn
}
