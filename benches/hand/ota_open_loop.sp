OTA open loop: gain, unity-gain frequency, noise and supply current of the three sizings
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/ota_q1.spice
.include ../../build/xschem/ota_q2.spice
.include ../../build/xschem/ota_q3.spice
.param vdd=1.2 ibias=10u
.options method=gear reltol=1e-4 sparse

* supplies and references
vcm vcm 0 0.4
vin inn 0 0.4
vid inp inn dc 0 ac 1

* output integrators of biquads 1, 2 and 3 at code 95, 4 MHz band: C2 in series with the 1 pF
* input node and the pair, the resistors to virtual grounds, and the 2 pF filter load on biquad 3
.subckt load o vg params: r=10k c=1p
r1 o vg {r}
c1 o 0 {c}
.ends

vdd1 vdd1 0 {vdd}
iib1 ib1 0 {ibias}
x1 inp inn op1 on1 vcm ib1 vdd1 0 ota_q1
xl1p op1 vcm load r=2.82k c=1.02p
xl1n on1 vcm load r=2.82k c=1.02p

vdd2 vdd2 0 {vdd}
iib2 ib2 0 {ibias}
x2 inp inn op2 on2 vcm ib2 vdd2 0 ota_q2
xl2p op2 vcm load r=3.17k c=1.02p
xl2n on2 vcm load r=3.17k c=1.02p

vdd3 vdd3 0 {vdd}
iib3 ib3 0 {ibias}
x3 inp inn op3 on3 vcm ib3 vdd3 0 ota_q3
xl3p op3 vcm load r=7.01k c=3.02p
xl3n on3 vcm load r=7.01k c=3.02p

.control
set num_threads=1
op
let idd_q1_ma = -i(vdd1)*1e3
let idd_q2_ma = -i(vdd2)*1e3
let idd_q3_ma = -i(vdd3)*1e3
let vocm_q1 = (v(op1)+v(on1))/2
let vocm_q2 = (v(op2)+v(on2))/2
let vocm_q3 = (v(op3)+v(on3))/2
print idd_q1_ma idd_q2_ma idd_q3_ma vocm_q1 vocm_q2 vocm_q3

ac dec 20 10 10e9
let a1 = v(op1)-v(on1)
let a2 = v(op2)-v(on2)
let a3 = v(op3)-v(on3)
meas ac gain_q1_db find vdb(a1) at=10
meas ac gain_q2_db find vdb(a2) at=10
meas ac gain_q3_db find vdb(a3) at=10
meas ac fo1 when vdb(a1)=0
meas ac fo2 when vdb(a2)=0
meas ac fo3 when vdb(a3)=0
let ugb_open_q1_mhz = fo1/1e6
let ugb_open_q2_mhz = fo2/1e6
let ugb_open_q3_mhz = fo3/1e6
print ugb_open_q1_mhz ugb_open_q2_mhz ugb_open_q3_mhz

noise v(op1,on1) vid dec 10 1e6 1e6
let vn_q1_nv = inoise_spectrum*1e9
print vn_q1_nv
noise v(op2,on2) vid dec 10 1e6 1e6
let vn_q2_nv = inoise_spectrum*1e9
print vn_q2_nv
noise v(op3,on3) vid dec 10 1e6 1e6
let vn_q3_nv = inoise_spectrum*1e9
print vn_q3_nv
.endc
.end
