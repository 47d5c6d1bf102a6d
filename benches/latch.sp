Cretau filter start-up with every OTA output held at the supply
.include $ROOT/benches/common/filter.spice

vsup vdd 0 {vdd}
vip ip 0 {vicm}
vin in 0 {vicm}

* a supply dip or an overload can leave every output high
.ic v(xdut.xfilter.xq1.v1p)={vdd} v(xdut.xfilter.xq1.v1n)={vdd}
+ v(xdut.xfilter.m1p)={vdd} v(xdut.xfilter.m1n)={vdd}
+ v(xdut.xfilter.xq2.v1p)={vdd} v(xdut.xfilter.xq2.v1n)={vdd}
+ v(xdut.xfilter.m2p)={vdd} v(xdut.xfilter.m2n)={vdd}
+ v(xdut.xfilter.xq3.v1p)={vdd} v(xdut.xfilter.xq3.v1n)={vdd}
+ v(outp)={vdd} v(outn)={vdd}

.options method=gear klu
.control
set num_threads=1
save xdut.vcm xdut.xfilter.xq1.v1p xdut.xfilter.xq1.v1n xdut.xfilter.m1p xdut.xfilter.m1n
+ xdut.xfilter.xq2.v1p xdut.xfilter.xq2.v1n xdut.xfilter.m2p xdut.xfilter.m2n
+ xdut.xfilter.xq3.v1p xdut.xfilter.xq3.v1n outp outn
tran 5n 12u 0 5n
let cm1a = (v(xdut.xfilter.xq1.v1p) + v(xdut.xfilter.xq1.v1n))/2 - v(xdut.vcm)
let cm1b = (v(xdut.xfilter.m1p) + v(xdut.xfilter.m1n))/2 - v(xdut.vcm)
let cm2a = (v(xdut.xfilter.xq2.v1p) + v(xdut.xfilter.xq2.v1n))/2 - v(xdut.vcm)
let cm2b = (v(xdut.xfilter.m2p) + v(xdut.xfilter.m2n))/2 - v(xdut.vcm)
let cm3a = (v(xdut.xfilter.xq3.v1p) + v(xdut.xfilter.xq3.v1n))/2 - v(xdut.vcm)
let cm3b = (v(outp) + v(outn))/2 - v(xdut.vcm)
wrdata cm1a.txt cm1a
wrdata cm1b.txt cm1b
wrdata cm2a.txt cm2a
wrdata cm2b.txt cm2b
wrdata cm3a.txt cm3a
wrdata cm3b.txt cm3b
.endc
.end
