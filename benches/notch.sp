Notch depth of each biquad in the filter, 4 MHz band, nominal codes
.include $ROOT/benches/common/levels.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/common/cretau_ports.spice
.include $ROOT/benches/common/nominal.spice
.param band=0
.include $ROOT/benches/common/nominal_select.spice
.include $ROOT/benches/common/codeset.spice
.include $ROOT/benches/common/harness.spice
.include $ROOT/benches/common/nodeset.spice

vsup vdd 0 {vdd}
vip ip 0 dc {vicm} ac 0.5
vin in 0 dc {vicm} ac -0.5

.control
set num_threads=1
* each biquad's gain against its own gain at 100 kHz, fine steps around its notch
ac lin 1 100k 100k
let ref1 = db((v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n)) / (v(inp) - v(inn)))
let ref2 = db((v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n)) / (v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n)))
let ref3 = db((v(outn) - v(outp)) / (v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n)))
set refplot = $curplot
ac lin 600 4.1meg 6.2meg
let g1 = db((v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n)) / (v(inp) - v(inn)))
meas ac low1 min g1
let depth1 = {$refplot}.ref1 - low1
echo "notch_depth_db = $&depth1"
ac lin 600 5.2meg 7.9meg
let g2 = db((v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n)) / (v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n)))
meas ac low2 min g2
let depth2 = {$refplot}.ref2 - low2
echo "notch_depth_db = $&depth2"
ac lin 600 12.6meg 19meg
let g3 = db((v(outn) - v(outp)) / (v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n)))
meas ac low3 min g3
let depth3 = {$refplot}.ref3 - low3
echo "notch_depth_db = $&depth3"
.endc
.end
