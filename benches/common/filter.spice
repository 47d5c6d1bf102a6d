* the whole circuit at the nominal codes of band 0, which a deck may alterparam, in the filter harness
.include $ROOT/benches/common/levels.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/common/cretau_ports.spice
.include $ROOT/benches/common/nominal.spice
.param band=0
.include $ROOT/benches/common/nominal_select.spice
.include $ROOT/benches/common/codeset.spice
.include $ROOT/benches/common/harness.spice
