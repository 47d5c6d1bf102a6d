package require tcltest
namespace import ::tcltest::*
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join [file dirname [file normalize [info script]]] .. tcl calibration.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

# bit levels for one code on every array
proc levels {code high} {
    set levels [dict create]
    foreach node [calibration::nodes] {
        regexp {_(\d+)$} $node -> k
        dict set levels $node [expr {($code >> $k) & 1 ? $high : 0.001}]
    }
    return $levels
}

test nodes-count {78 code bits} -body {
    llength [calibration::nodes]
} -result 78

test decode-value {95 on every 7-bit array, 95 mod 32 on the lead arrays} -body {
    set codes [calibration::decode [levels 95 1.08] 1.08]
    list [dict get $codes q1c1] [dict get $codes q3cz] [dict get $codes q2ld]
} -result {95 95 31}

test decode-lsb-order {bit 0 is the least significant} -body {
    set levels [levels 0 1.2]
    dict set levels q1c2_0 1.2
    dict set levels q1c2_6 0.0
    dict set levels q2c1_6 1.2
    set codes [calibration::decode $levels 1.2]
    list [dict get $codes q1c2] [dict get $codes q2c1]
} -result {1 64}

test decode-midlevel {a bit between the rails fails} -body {
    set levels [levels 95 1.2]
    dict set levels q3ld_2 0.6
    calibration::decode $levels 1.2
} -returnCodes error -match glob -result {q3ld_2 sits at 0.6 V*}

test decode-missing {a bit not read fails} -body {
    calibration::decode [dict remove [levels 95 1.2] q2cz_4] 1.2
} -returnCodes error -match glob -result {no level for q2cz_4}

test params-line {.param line with band} -body {
    calibration::params {q1c1 95 q1c2 93} 1
} -result {.param band=1 q1c1=95 q1c2=93}

test alter-bits {code 5 sets bits 0 and 2 of its array, band 1 sets vband, at the given supply} -body {
    set lines [split [calibration::alter {q2cz 5} 1 1.08] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 7] [llength $lines]
} -result {{alter vband dc = 1.08} {alter vq2cz_0 dc = 1.08} {alter vq2cz_1 dc = 0} {alter vq2cz_2 dc = 1.08} {alter vq2cz_6 dc = 0} 8}

test alter-lead-width {a lead code has five bits; band 0 grounds vband} -body {
    set lines [split [calibration::alter {q3ld 16} 0 1.2] \n]
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result {{alter vband dc = 0} {alter vq3ld_4 dc = 1.2} 6}

test alter-range {a code wider than its array fails} -body {
    calibration::alter {q1ld 32} 0 1.2
} -returnCodes error -match glob -result {code q1ld = 32 out of its 5 bits}

test alter-name {an unknown array fails} -body {
    calibration::alter {q4c1 10} 0 1.2
} -returnCodes error -match glob -result {no code array q4c1}

# Error in percent of the cutoff read from a sixth-order Butterworth low-pass on the grid of a band's
# sweep, its -3 dB point midway between the two grid points around the programmed cutoff, where a
# straight line between them reads furthest from it
proc butterworth_error {band f_programmed} {
    lassign [calibration::sweep $band] per_decade start stop
    set k [expr {floor(log10($f_programmed / $start) * $per_decade)}]
    set f3 [expr {$start * 10 ** (($k + 0.5) / $per_decade)}]
    # |H|^2 = 1 / (1 + (f/fb)^12): 3 dB below the reference at fb (10^0.3 - 1)^(1/12), the reference
    # at 0.025 fc lying within 1e-18 dB of 0
    set fb [expr {$f3 / (10 ** 0.3 - 1) ** (1 / 12.0)}]
    set rows {}
    for {set i 0} {[set f [expr {$start * 10 ** ($i / double($per_decade))}]] <= 1.0001 * $stop} {incr i} {
        lappend rows [list $f [expr {-10 * log10(1 + ($f / $fb) ** 12)}]]
    }
    set fc [dict get [measure::response $rows $f_programmed] cutoff_hz]
    return [expr {($fc / $f3 - 1) * 100}]
}

proc within {error_pct limit} {
    expr {abs($error_pct) < $limit ? "within $limit %" : "off by [format %.3f $error_pct] %"}
}

test cutoff-grid-4m {a sixth-order -3 dB point between two points of the 4 MHz grid reads within 0.05 %} -body {
    within [butterworth_error 0 4e6] 0.05
} -result {within 0.05 %}

test cutoff-grid-1m {a sixth-order -3 dB point between two points of the 1 MHz grid reads within 0.05 %} -body {
    within [butterworth_error 1 1e6] 0.05
} -result {within 0.05 %}

test sweep-band {the 1 MHz sweep starts four times lower, both end at 20 MHz} -body {
    lassign [calibration::sweep 0] - start_4m stop_4m
    lassign [calibration::sweep 1] - start_1m stop_1m
    list [expr {$start_4m / $start_1m}] $stop_4m $stop_1m
} -result {4.0 20e6 20e6}

test sweep-no-band {a band that is neither 0 nor 1 fails} -body {
    calibration::sweep 2
} -returnCodes error -match glob -result {band 2 is neither*}

# operating-point hints from the corner's vref
proc hints {vref} {
    set saved [array get ::env SIGNOFF_VREF]
    set ::env(SIGNOFF_VREF) $vref
    try {
        set values {}
        foreach {- value} [regexp -all -inline {v\([^)]+\)=(\S+)} [bench::nodeset]] {
            lappend values $value
        }
        return [lsort -unique $values]
    } finally {
        unset ::env(SIGNOFF_VREF)
        array set ::env $saved
    }
}

test nodeset-vref {every hint at 2 vref / 3, as a number} -body {
    list [hints 0.63] [hints 0.54]
} -result {0.42 0.36}

test nodeset-count {one hint for each node of nodeset.spice} -body {
    set ::env(SIGNOFF_VREF) 0.6
    set count [regexp -all {v\([^)]+\)=0\.4\M} [bench::nodeset]]
    unset ::env(SIGNOFF_VREF)
    set count
} -result 25

test nodeset-garbled {a vref that is no number fails} -body {
    hints 0.6x
} -returnCodes error -match glob -result {vref of 0.6x}

test nodeset-negative {a vref at or below zero fails} -body {
    hints -0.6
} -returnCodes error -match glob -result {vref of -0.6}

# two 100 ohm source resistors alone: sqrt(4kT x 200 ohm) = 1.820 nV/rtHz at 27 C
set folder [file join [file dirname [file normalize [info script]]] .. build work noise_test]
file mkdir $folder

test noise-resistors {differential input noise of the source resistors alone} -body {
    set vn [calibration::input_noise $folder resistors "noise of two resistors
.param vicm=0.4
rip ip outp 100
rin in outn 100
cop outp 0 2p
con outn 0 2p" 1meg]
    expr {abs($vn / 1.820 - 1) < 0.01}
} -result 1

test noise-gain-half {a half-gain divider: 50 ohm a side at the output, 1.287 nV/rtHz over a gain of 0.5} -body {
    set vn [calibration::input_noise $folder divider "noise of a divider
.param vicm=0.4
rip ip outp 100
rin in outn 100
rlp outp 0 100
rln outn 0 100" 1meg]
    expr {abs($vn / 2.574 - 1) < 0.01}
} -result 1

test noise-no-output {a deck whose outputs do not exist fails} -body {
    calibration::input_noise $folder broken "no outputs
.param vicm=0.4
rip ip x 100
rin in y 100" 1meg
} -returnCodes error -match glob -result *

cleanupTests
