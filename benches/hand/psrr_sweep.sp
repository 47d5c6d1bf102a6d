Cretau rejection of supply ripple at the differential output against frequency, both bands, nominal codes
.include $ROOT/benches/common/filter.spice
.include $ROOT/benches/common/nodeset.spice

vsup vdd 0 dc {vdd} ac 1
vip ip 0 {vicm}
vin in 0 {vicm}

.control
set num_threads=1
* 40 points a decade, since the least rejection over each passband is read from these tables
ac dec 40 10k 30meg
let rejection = -db(v(outp) - v(outn))
wrdata psrr_4m.txt rejection
meas ac rejection_4m_db find rejection at=1meg
alterparam band=1
reset
ac dec 40 10k 30meg
let rejection = -db(v(outp) - v(outn))
wrdata psrr_1m.txt rejection
meas ac rejection_1m_db find rejection at=1meg
.endc
.end
