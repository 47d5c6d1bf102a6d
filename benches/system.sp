Cretau whole circuit: supply ramp, start-up, calibration, two tones, idle current
.include $ROOT/benches/common/levels.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/common/cretau_ports.spice
.include $ROOT/benches/common/ctrl.spice

* supply ramp over 1 us, reference and bias with it
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 0.2
vref_src vref_src 0 pwl(0 0 1u {vref})
rref vref_src vref 1k
iref vdd ibias pwl(0 0 1u {ibias})

* mixer: common mode at 2 vref/3, 3.25 and 5.25 MHz at 0.25 Vppd each, 100 ohm a side
vicm icm 0 pwl(0 0 1u {2*vref/3})
vtone1 tone1 0 sin(0 0.0625 3.25meg)
vtone2 tone2 0 sin(0 0.0625 5.25meg)
bip ip 0 v = v(icm) + v(tone1) + v(tone2)
bin in 0 v = v(icm) - v(tone1) - v(tone2)
rip ip inp 100
rin in inn 100
cop outp 0 2p
con outn 0 2p

* 32 MHz clock through 50 ohm, stopped after calibration: a triangle, edges at its corners
* (benches/common/ctrl.spice)
vclock clock 0 pwl(0 1 15.625n 0 31.25n 1) r=0
bclk clk_src 0 v = {vdd} * v(clock) * u(30.515625u - time)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 2u 0 2.002u {vdd})
vband band 0 0

.options method=gear klu
.control
set num_threads=1
save i(vsup) inp inn outp outn cmp cal_done cal_en vdd
+ xdut.xfilter.xq1.v1p xdut.xfilter.xq1.v1n xdut.xfilter.m1p xdut.xfilter.m1n
+ xdut.xfilter.xq2.v1p xdut.xfilter.xq2.v1n xdut.xfilter.m2p xdut.xfilter.m2n
+ xdut.xfilter.xq3.v1p xdut.xfilter.xq3.v1n
+ xdut.vcm
+ count8 count7 count6 count5 count4 count3 count2 count1 count0 cal_fail
tran 2n 36u 0 4n
rusage time totiter accept rejected loadtime lutime solvetime transolvetime traniter

* count and status at the end
let last = length(time) - 1
let half = v(vdd)[last] / 2
let count = 256*(v(count8)[last] gt half) + 128*(v(count7)[last] gt half) + 64*(v(count6)[last] gt half) + 32*(v(count5)[last] gt half) + 16*(v(count4)[last] gt half) + 8*(v(count3)[last] gt half) + 4*(v(count2)[last] gt half) + 2*(v(count1)[last] gt half) + (v(count0)[last] gt half)
let failed = v(cal_fail)[last] gt half
meas tran done_us when v(cal_done)=0.5 rise=1
meas tran idd avg i(vsup) from=32u to=36u
let done = done_us * 1e6
let idd_ma = -idd * 1e3
echo "count = $&count"
echo "cal_fail = $&failed"
echo "done_us = $&done"
echo "idd_ma = $&idd_ma"

* records for the post script: the six OTA output common modes, vcm and cal_done
let cm1a = (v(xdut.xfilter.xq1.v1p) + v(xdut.xfilter.xq1.v1n))/2
let cm1b = (v(xdut.xfilter.m1p) + v(xdut.xfilter.m1n))/2
let cm2a = (v(xdut.xfilter.xq2.v1p) + v(xdut.xfilter.xq2.v1n))/2
let cm2b = (v(xdut.xfilter.m2p) + v(xdut.xfilter.m2n))/2
let cm3a = (v(xdut.xfilter.xq3.v1p) + v(xdut.xfilter.xq3.v1n))/2
let cm3b = (v(outp) + v(outn))/2
wrdata cm1a.txt cm1a
wrdata cm1b.txt cm1b
wrdata cm2a.txt cm2a
wrdata cm2b.txt cm2b
wrdata cm3a.txt cm3a
wrdata cm3b.txt cm3b
wrdata vcm.txt v(xdut.vcm)
wrdata done.txt v(cal_done)
linearize v(inp) v(inn) v(outp) v(outn)
let vin_d = v(inp) - v(inn)
let vout_d = v(outp) - v(outn)
wrdata vin.txt vin_d
wrdata vout.txt vout_d
.endc
.end
