Notch depth of each biquad in the filter, 4 MHz band, nominal codes
.include $ROOT/benches/common/filter.spice
.include $ROOT/benches/common/nodeset.spice

vsup vdd 0 {vdd}
vip ip 0 dc {vicm} ac 0.5
vin in 0 dc {vicm} ac -0.5

.control
set num_threads=1
* each biquad's gain against its own gain at 100 kHz, fine steps around its notch; the windows
* reach 30 % either side, where nominal codes put the notches at the passives' corners
ac lin 1 100k 100k
let ref1 = db((v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n)) / (v(inp) - v(inn)))
let ref2 = db((v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n)) / (v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n)))
let ref3 = db((v(outn) - v(outp)) / (v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n)))
set refplot = $curplot
ac lin 1200 3.5meg 7.5meg
let g1 = db((v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n)) / (v(inp) - v(inn)))
meas ac low1 min g1
let depth1 = {$refplot}.ref1 - low1
echo "notch_depth_db = $&depth1"
ac lin 1500 4.5meg 9.5meg
let g2 = db((v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n)) / (v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n)))
meas ac low2 min g2
let depth2 = {$refplot}.ref2 - low2
echo "notch_depth_db = $&depth2"
ac lin 1500 10.5meg 23meg
let g3 = db((v(outn) - v(outp)) / (v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n)))
meas ac low3 min g3
let depth3 = {$refplot}.ref3 - low3
echo "notch_depth_db = $&depth3"
.endc
.end
