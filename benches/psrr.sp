Cretau rejection of a 1 MHz supply ripple at the differential output, both bands
.include $ROOT/benches/common/levels.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/common/cretau_ports.spice
.include $ROOT/benches/common/nominal.spice
.param band=0
.include $ROOT/benches/common/nominal_select.spice
.include $ROOT/benches/common/codeset.spice
.include $ROOT/benches/common/harness.spice
.include $ROOT/benches/common/nodeset.spice

vsup vdd 0 dc {vdd} ac 1
vip ip 0 {vicm}
vin in 0 {vicm}

.control
set num_threads=1
ac lin 1 1meg 1meg
let rejection = -db(v(outp) - v(outn))
echo "rejection_db = $&rejection"
alterparam band=1
reset
ac lin 1 1meg 1meg
let rejection = -db(v(outp) - v(outn))
echo "rejection_db = $&rejection"
.endc
.end
