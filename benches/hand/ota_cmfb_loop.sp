OTA common-mode loop gain in an output integrator, double injection at both output stages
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

* C2 with its damping resistor from each output to the opposite input, the input node's switch
* and wiring capacitance and Rb, and the resistors and capacitors that the output drives
.subckt integrator op on ip in vg params: rin=10k rout=10k rd=10k cf=4.75p cin=1p cl=1f
cf1 op in {cf}
cf2 on ip {cf}
rd1 op in {rd}
rd2 on ip {rd}
ci1 in 0 {cin}
ci2 ip 0 {cin}
ri1 in vg {rin}
ri2 ip vg {rin}
ro1 op vg {rout}
ro2 on vg {rout}
cl1 op 0 {cl}
cl2 on 0 {cl}
.ends

* biquad 1: R 11.1k, Rd 6.77k, output into Ra and biquad 2's Rc
vdd1 vdd1 0 {vdd}
iib1 ib1 0 {ibias}
x1 ip1 in1 op1 on1 vcm ib1 vdd1 0 ota_q1
xn1 op1 on1 ip1 in1 vg integrator rin=11.1k rout=4.84k rd=6.77k

* biquad 2: R 8.6k, Rd 12.5k, output into Ra and biquad 3's Rc
vdd2 vdd2 0 {vdd}
iib2 ib2 0 {ibias}
x2 ip2 in2 op2 on2 vcm ib2 vdd2 0 ota_q2
xn2 op2 on2 ip2 in2 vg integrator rin=8.6k rout=4.25k rd=12.5k

* biquad 3: R 8.4k, Rd 42.3k, output into Ra and the 2 pF filter load
vdd3 vdd3 0 {vdd}
iib3 ib3 0 {ibias}
x3 ip3 in3 op3 on3 vcm ib3 vdd3 0 ota_q3
xn3 op3 on3 ip3 in3 vg integrator rin=8.4k rout=8.4k rd=42.3k cl=2p

* injection across RO, the 20 ohm resistor between each output stage and its pin, in phase on
* both sides: vt set across RO makes it a series source, and it into the output stage side; the
* CMFB sense and the feedback network both sit on the pin side, so every common-mode loop is cut
vtp1 op1 x1.oip dc 0 ac 1
vtn1 on1 x1.oin dc 0 ac 1
itp1 0 x1.oip dc 0 ac 0
itn1 0 x1.oin dc 0 ac 0
vtp2 op2 x2.oip dc 0 ac 1
vtn2 on2 x2.oin dc 0 ac 1
itp2 0 x2.oip dc 0 ac 0
itn2 0 x2.oin dc 0 ac 0
vtp3 op3 x3.oip dc 0 ac 1
vtn3 on3 x3.oin dc 0 ac 1
itp3 0 x3.oip dc 0 ac 0
itn3 0 x3.oin dc 0 ac 0

.control
set num_threads=1
ac dec 40 1e3 1e9
let tv1 = -(v(x1.oip)+v(x1.oin))/(v(op1)+v(on1))
let tv2 = -(v(x2.oip)+v(x2.oin))/(v(op2)+v(on2))
let tv3 = -(v(x3.oip)+v(x3.oin))/(v(op3)+v(on3))
alter vtp1 acmag = 0
alter vtn1 acmag = 0
alter vtp2 acmag = 0
alter vtn2 acmag = 0
alter vtp3 acmag = 0
alter vtn3 acmag = 0
alter itp1 acmag = 1
alter itn1 acmag = 1
alter itp2 acmag = 1
alter itn2 acmag = 1
alter itp3 acmag = 1
alter itn3 acmag = 1
ac dec 40 1e3 1e9

* RO carries no current with vt at zero, so the sources carry all that reaches the pin side
let ib1 = -(i(vtp1)+i(vtn1))/2
let ib2 = -(i(vtp2)+i(vtn2))/2
let ib3 = -(i(vtp3)+i(vtn3))/2
let ti1 = (1-ib1)/ib1
let ti2 = (1-ib2)/ib2
let ti3 = (1-ib3)/ib3
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let t3 = (ac1.tv3*ti3-1)/(ac1.tv3+ti3+2)
let tdb1 = db(t1)
let tdb2 = db(t2)
let tdb3 = db(t3)
let tph1 = 180/pi*cph(t1)
let tph2 = 180/pi*cph(t2)
let tph3 = 180/pi*cph(t3)
meas ac fu1 when tdb1=0 fall=1
meas ac fu2 when tdb2=0 fall=1
meas ac fu3 when tdb3=0 fall=1
meas ac ph1 find tph1 when tdb1=0 fall=1
meas ac ph2 find tph2 when tdb2=0 fall=1
meas ac ph3 find tph3 when tdb3=0 fall=1
let pm_cm_q1_deg = 180+ph1
let pm_cm_q2_deg = 180+ph2
let pm_cm_q3_deg = 180+ph3
let ugb_cm_q1_mhz = fu1/1e6
let ugb_cm_q2_mhz = fu2/1e6
let ugb_cm_q3_mhz = fu3/1e6
print pm_cm_q1_deg ugb_cm_q1_mhz pm_cm_q2_deg ugb_cm_q2_mhz pm_cm_q3_deg ugb_cm_q3_mhz
* loop gain at 1 MHz, where the supply ripple of the psrr bench sits
meas ac cm_q1_1meg_db find tdb1 at=1e6
meas ac cm_q2_1meg_db find tdb2 at=1e6
meas ac cm_q3_1meg_db find tdb3 at=1e6
.endc
.end
