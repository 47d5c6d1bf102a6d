* the levels above the leaf cells
.include ../../build/xschem/carray.spice
.include ../../build/xschem/carray_half.spice
.include ../../build/xschem/carray_eighth.spice
.include ../../build/xschem/carray_lead.spice
.include ../../build/xschem/carray_cross.spice
.include ../../build/xschem/rarray_7.spice
.include ../../build/xschem/rarray_9.spice
.include ../../build/xschem/rarray_12.spice
.include ../../build/xschem/rarray_13.spice
.include ../../build/xschem/rarray_45.spice
.include ../../spice/biquad.spice
.include ../../spice/filter.spice
.include ../../spice/calfe.spice
.include ../../spice/cretau.spice
