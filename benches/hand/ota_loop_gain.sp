OTA differential loop gain in an output integrator, double injection at both outputs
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

* injection: vt in series at each output, it into the OTA side
.subckt inject a_p a_n b_p b_n
vtp b_p a_p dc 0 ac 1
vtn b_n a_n dc 0 ac 1 180
itp 0 a_p dc 0 ac 0
itn 0 a_n dc 0 ac 0 180
.ends

* biquad 1: R 11.1k, Rd 6.77k, output into Ra and biquad 2's Rc
vdd1 vdd1 0 {vdd}
iib1 ib1 0 {ibias}
x1 ip1 in1 op1 on1 vcm ib1 vdd1 0 ota_q1
xj1 op1 on1 ol1p ol1n inject
xn1 ol1p ol1n ip1 in1 vg integrator rin=11.1k rout=4.84k rd=6.77k

* biquad 2: R 8.6k, Rd 12.5k, output into Ra and biquad 3's Rc
vdd2 vdd2 0 {vdd}
iib2 ib2 0 {ibias}
x2 ip2 in2 op2 on2 vcm ib2 vdd2 0 ota_q2
xj2 op2 on2 ol2p ol2n inject
xn2 ol2p ol2n ip2 in2 vg integrator rin=8.6k rout=4.25k rd=12.5k

* biquad 3: R 8.4k, Rd 42.3k, output into Ra and the 2 pF filter load
vdd3 vdd3 0 {vdd}
iib3 ib3 0 {ibias}
x3 ip3 in3 op3 on3 vcm ib3 vdd3 0 ota_q3
xj3 op3 on3 ol3p ol3n inject
xn3 ol3p ol3n ip3 in3 vg integrator rin=8.4k rout=8.4k rd=42.3k cl=2p

* the same integrators with the notch capacitors: biquad 1's Cz on the input node, biquad 2's Cz
* on biquad 1's output; biquad 2's input carries its own Cz and its output biquad 3's
vdd4 vdd4 0 {vdd}
iib4 ib4 0 {ibias}
x4 ip4 in4 op4 on4 vcm ib4 vdd4 0 ota_q1
xj4 op4 on4 ol4p ol4n inject
xn4 ol4p ol4n ip4 in4 vg integrator rin=11.1k rout=4.84k rd=6.77k cin=2.66p cl=1.71p

vdd5 vdd5 0 {vdd}
iib5 ib5 0 {ibias}
x5 ip5 in5 op5 on5 vcm ib5 vdd5 0 ota_q2
xj5 op5 on5 ol5p ol5n inject
xn5 ol5p ol5n ip5 in5 vg integrator rin=8.6k rout=4.25k rd=12.5k cin=2.71p cl=0.305p

.control
set num_threads=1
ac dec 40 1e4 3e9
let tv1 = -(v(op1)-v(on1))/(v(ol1p)-v(ol1n))
let tv2 = -(v(op2)-v(on2))/(v(ol2p)-v(ol2n))
let tv3 = -(v(op3)-v(on3))/(v(ol3p)-v(ol3n))
let tv4 = -(v(op4)-v(on4))/(v(ol4p)-v(ol4n))
let tv5 = -(v(op5)-v(on5))/(v(ol5p)-v(ol5n))
alter @v.xj1.vtp[acmag] = 0
alter @v.xj1.vtn[acmag] = 0
alter @i.xj1.itp[acmag] = 1
alter @i.xj1.itn[acmag] = 1
alter @v.xj2.vtp[acmag] = 0
alter @v.xj2.vtn[acmag] = 0
alter @i.xj2.itp[acmag] = 1
alter @i.xj2.itn[acmag] = 1
alter @v.xj3.vtp[acmag] = 0
alter @v.xj3.vtn[acmag] = 0
alter @i.xj3.itp[acmag] = 1
alter @i.xj3.itn[acmag] = 1
alter @v.xj4.vtp[acmag] = 0
alter @v.xj4.vtn[acmag] = 0
alter @i.xj4.itp[acmag] = 1
alter @i.xj4.itn[acmag] = 1
alter @v.xj5.vtp[acmag] = 0
alter @v.xj5.vtn[acmag] = 0
alter @i.xj5.itp[acmag] = 1
alter @i.xj5.itn[acmag] = 1
ac dec 40 1e4 3e9

* it = 1 into each OTA side, so the current into the load side is the rest
let ib1 = (i(v.xj1.vtn)-i(v.xj1.vtp))/2
let ib2 = (i(v.xj2.vtn)-i(v.xj2.vtp))/2
let ib3 = (i(v.xj3.vtn)-i(v.xj3.vtp))/2
let ib4 = (i(v.xj4.vtn)-i(v.xj4.vtp))/2
let ib5 = (i(v.xj5.vtn)-i(v.xj5.vtp))/2
let ti1 = (1-ib1)/ib1
let ti2 = (1-ib2)/ib2
let ti3 = (1-ib3)/ib3
let ti4 = (1-ib4)/ib4
let ti5 = (1-ib5)/ib5
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let t3 = (ac1.tv3*ti3-1)/(ac1.tv3+ti3+2)
let t4 = (ac1.tv4*ti4-1)/(ac1.tv4+ti4+2)
let t5 = (ac1.tv5*ti5-1)/(ac1.tv5+ti5+2)
let tdb1 = db(t1)
let tdb2 = db(t2)
let tdb3 = db(t3)
let tdb4 = db(t4)
let tdb5 = db(t5)
let tph1 = 180/pi*cph(t1)
let tph2 = 180/pi*cph(t2)
let tph3 = 180/pi*cph(t3)
let tph4 = 180/pi*cph(t4)
let tph5 = 180/pi*cph(t5)
meas ac fu1 when tdb1=0 fall=1
meas ac fu2 when tdb2=0 fall=1
meas ac fu3 when tdb3=0 fall=1
meas ac fu4 when tdb4=0 fall=1
meas ac fu5 when tdb5=0 fall=1
meas ac ph1 find tph1 when tdb1=0 fall=1
meas ac ph2 find tph2 when tdb2=0 fall=1
meas ac ph3 find tph3 when tdb3=0 fall=1
meas ac ph4 find tph4 when tdb4=0 fall=1
meas ac ph5 find tph5 when tdb5=0 fall=1
let pm_diff_q1_deg = 180+ph1
let pm_diff_q2_deg = 180+ph2
let pm_diff_q3_deg = 180+ph3
let pm_diff_q1_cz_deg = 180+ph4
let pm_diff_q2_cz_deg = 180+ph5
let ugb_q1_mhz = fu1/1e6
let ugb_q2_mhz = fu2/1e6
let ugb_q3_mhz = fu3/1e6
let ugb_q1_cz_mhz = fu4/1e6
let ugb_q2_cz_mhz = fu5/1e6
print pm_diff_q1_deg ugb_q1_mhz pm_diff_q2_deg ugb_q2_mhz pm_diff_q3_deg ugb_q3_mhz
print pm_diff_q1_cz_deg ugb_q1_cz_mhz pm_diff_q2_cz_deg ugb_q2_cz_mhz
.endc
.end
