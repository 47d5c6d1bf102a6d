#!/usr/bin/env tclsh
# IM3 of 1.9 and 2.1 MHz tones, 0.25 Vppd each, 4 MHz band, at the codes of one count
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl calibration.tcl]
source [file join $here .. tcl measure.tcl]

if {[catch {
    set dir [bench::folder im3]
    set count [calibration::count $dir]

    set deck [join [list [calibration::harness "Cretau two-tone intermodulation" {} {
vtone1 tone1 0 sin(0 0.0625 1.9meg)
vtone2 tone2 0 sin(0 0.0625 2.1meg)
bip ip 0 v = {vicm} + v(tone1) + v(tone2)
bin in 0 v = {vicm} - v(tone1) - v(tone2)}] \
        [calibration::params [dict get $count written_4m] 0] {
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save outp outn
* steps of at most 4 ns: at tt the IM3 moved by 0.01 dB against steps of 2 ns
tran 2n 14u 0 4n
linearize v(outp) v(outn)
let vout_d = v(outp) - v(outn)
wrdata vout.txt vout_d
.endc
.end}] \n]
    bench::ngspice $dir im3 $deck

    # 4..14 us: one period of 100 kHz after the filter has settled
    set samples [measure::window [measure::read_table [file join $dir vout.txt]] 3.999e-6 14.001e-6]
    set im3 [measure::im3 $samples 1.9e6 2.1e6]
} message]} {
    puts stderr "im3: $message"
    exit 1
}
bench::figure im3_dbc $im3 %.2f
