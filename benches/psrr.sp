Cretau rejection of a 1 MHz supply ripple at the differential output, both bands
.include $ROOT/benches/common/filter.spice
.include $ROOT/benches/common/nodeset.spice

vsup vdd 0 dc {vdd} ac 1
vip ip 0 {vicm}
vin in 0 {vicm}

.control
set num_threads=1
ac lin 1 1meg 1meg
let rejection_4m = -db(v(outp) - v(outn))
echo "rejection_4m_db = $&rejection_4m"
set plot4m = $curplot
alterparam band=1
reset
ac lin 1 1meg 1meg
let rejection_1m = -db(v(outp) - v(outn))
echo "rejection_1m_db = $&rejection_1m"
* worse band
let rejection = {$plot4m}.rejection_4m
if rejection_1m lt rejection
  let rejection = rejection_1m
end
echo "rejection_db = $&rejection"
.endc
.end
