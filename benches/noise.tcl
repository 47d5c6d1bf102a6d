#!/usr/bin/env tclsh
# Input-referred noise at 1 MHz, 4 MHz band, at the codes of one count
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl calibration.tcl]

if {[catch {
    set dir [bench::folder noise]
    set count [calibration::count $dir]

    # one differential source so that .noise refers the output to it
    set deck [join [list "Cretau input-referred noise" [bench::preamble] \
        [bench::project_file benches/common/cretau_ports.spice] \
        [bench::project_file benches/common/codeset.spice] \
        [calibration::params [dict get $count written_4m] 0] {
vsup vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iref vdd ibias {ibias}
vcal_en cal_en 0 0
vcal_rst cal_rst 0 0
vicm icm 0 0.4
vid ip icm dc 0 ac 1
eid in icm ip icm -1
rip ip inp 100
rin in inn 100
cop outp 0 2p
con outn 0 2p
.options sparse
.control
set num_threads=1
noise v(outp, outn) vid lin 1 1meg 1meg
setplot noise1
let vn = inoise_spectrum * 1e9
echo "vn_in_nv = $&vn"
.endc
.end}] \n]
    set values [bench::values [bench::ngspice $dir noise $deck]]
    set vn [dict get $values vn_in_nv]
} message]} {
    puts stderr "noise: $message"
    exit 1
}
bench::figure vn_in_nv $vn %.2f
