OTA output range: unity inverting stage with the integrator's resistor loads, where the OTA gain stays above 40 dB
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/ota_q1.spice
.include ../../build/xschem/ota_q2.spice
.include ../../build/xschem/ota_q3.spice
.param vdd=1.2 ibias=10u
.options method=gear reltol=1e-4

vcm vcm 0 0.4
vg vg 0 0.4

* differential source around 0.4 V
vsc sc 0 0.4
vs sp sc 0
es sn sc sp sc -1

* unity inverting stage with the integrator's resistor load to a virtual ground
.subckt stage sp sn op on ip in vg params: r=10k rl=10k
rip sp in {r}
rin sn ip {r}
rfp op in {r}
rfn on ip {r}
rlp op vg {rl}
rln on vg {rl}
.ends

vdd1 vdd1 0 {vdd}
iib1 ib1 0 {ibias}
x1 ip1 in1 op1 on1 vcm ib1 vdd1 0 ota_q1
xs1 sp sn op1 on1 ip1 in1 vg stage r=11.1k rl=2.82k
vdd2 vdd2 0 {vdd}
iib2 ib2 0 {ibias}
x2 ip2 in2 op2 on2 vcm ib2 vdd2 0 ota_q2
xs2 sp sn op2 on2 ip2 in2 vg stage r=8.6k rl=3.17k
vdd3 vdd3 0 {vdd}
iib3 ib3 0 {ibias}
x3 ip3 in3 op3 on3 vcm ib3 vdd3 0 ota_q3
xs3 sp sn op3 on3 ip3 in3 vg stage r=8.4k rl=7.01k

.control
set num_threads=1
dc vs -0.5 0.5 0.002

* OTA gain from the output step over the virtual-ground step
let a1 = deriv(v(op1)-v(on1))/deriv(v(ip1)-v(in1))
let a2 = deriv(v(op2)-v(on2))/deriv(v(ip2)-v(in2))
let a3 = deriv(v(op3)-v(on3))/deriv(v(ip3)-v(in3))
meas dc swing_hi_q1_v find v(op1) when a1=100 rise=1
meas dc swing_hi_q2_v find v(op2) when a2=100 rise=1
meas dc swing_hi_q3_v find v(op3) when a3=100 rise=1
meas dc swing_lo_q1_v find v(op1) when a1=100 fall=1
meas dc swing_lo_q2_v find v(op2) when a2=100 fall=1
meas dc swing_lo_q3_v find v(op3) when a3=100 fall=1
.endc
.end
