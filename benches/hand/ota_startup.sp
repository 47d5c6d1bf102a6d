OTA start-up: biquad 1's output integrator feeding biquads 2 and 3, every output from vdd, then a supply ramp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/ota_q1.spice
.include ../../build/xschem/ota_q2.spice
.include ../../build/xschem/ota_q3.spice
.param vdd=1.2 ibias=10u
.param vfrom={vdd} vstart={vdd}
.options method=gear reltol=1e-4

* supply: flat at vdd for the latch test, 0 to vdd in 1 us for the ramp
vdd vdd 0 pwl(0 {vfrom} 1u {vdd})
vcm vcm 0 0.4
vinp vinp 0 0.4
vinn vinn 0 0.4

* biquad 1's output integrator: R 11.1k from the filter input, C2 with Rd 6.77k
xc1 c1ip c1in c1op c1on vcm ibc1 vdd 0 ota_q1
iibc1 ibc1 0 {ibias}
cinc1p c1ip 0 1p
cinc1n c1in 0 1p
xrc1inp vinp c1in 0 rppd w=1e-6 l=42.68e-6 b=0 m=1
xrc1inn vinn c1ip 0 rppd w=1e-6 l=42.68e-6 b=0 m=1
xcc1fp c1op c1in cap_cmim w=56.27e-6 l=56.27e-6 m=1
xcc1fn c1on c1ip cap_cmim w=56.27e-6 l=56.27e-6 m=1
xrc1dp c1op c1in 0 rppd w=1e-6 l=25.92e-6 b=0 m=1
xrc1dn c1on c1ip 0 rppd w=1e-6 l=25.92e-6 b=0 m=1

* biquad 2, first integrator: Rc from biquad 1, Ra crossed from its own output, C1
xa2 a2ip a2in a2op a2on vcm iba2 vdd 0 ota_q2
iiba2 iba2 0 {ibias}
cina2p a2ip 0 1p
cina2n a2in 0 1p
xra2cp c1op a2in 0 rppd w=1e-6 l=33.00e-6 b=0 m=1
xra2cn c1on a2ip 0 rppd w=1e-6 l=33.00e-6 b=0 m=1
xra2ap b2on a2in 0 rppd w=1e-6 l=33.00e-6 b=0 m=1
xra2an b2op a2ip 0 rppd w=1e-6 l=33.00e-6 b=0 m=1
xca2fp a2op a2in cap_cmim w=56.27e-6 l=56.27e-6 m=1
xca2fn a2on a2ip cap_cmim w=56.27e-6 l=56.27e-6 m=1

* biquad 2, output integrator: Rb from the first, Cz crossed from biquad 1, C2 with Rd 12.5k
xb2 b2ip b2in b2op b2on vcm ibb2 vdd 0 ota_q2
iibb2 ibb2 0 {ibias}
cinb2p b2ip 0 1p
cinb2n b2in 0 1p
xrb2bp a2op b2in 0 rppd w=1e-6 l=33.00e-6 b=0 m=1
xrb2bn a2on b2ip 0 rppd w=1e-6 l=33.00e-6 b=0 m=1
xcb2zp c1on b2in cap_cmim w=33.76e-6 l=33.76e-6 m=1
xcb2zn c1op b2ip cap_cmim w=33.76e-6 l=33.76e-6 m=1
xcb2fp b2op b2in cap_cmim w=56.27e-6 l=56.27e-6 m=1
xcb2fn b2on b2ip cap_cmim w=56.27e-6 l=56.27e-6 m=1
xrb2dp b2op b2in 0 rppd w=1e-6 l=47.98e-6 b=0 m=1
xrb2dn b2on b2ip 0 rppd w=1e-6 l=47.98e-6 b=0 m=1

* biquad 3, first integrator
xa3 a3ip a3in a3op a3on vcm iba3 vdd 0 ota_q3
iiba3 iba3 0 {ibias}
cina3p a3ip 0 1p
cina3n a3in 0 1p
xra3cp b2op a3in 0 rppd w=1e-6 l=32.23e-6 b=0 m=1
xra3cn b2on a3ip 0 rppd w=1e-6 l=32.23e-6 b=0 m=1
xra3ap b3on a3in 0 rppd w=1e-6 l=32.23e-6 b=0 m=1
xra3an b3op a3ip 0 rppd w=1e-6 l=32.23e-6 b=0 m=1
xca3fp a3op a3in cap_cmim w=56.27e-6 l=56.27e-6 m=1
xca3fn a3on a3ip cap_cmim w=56.27e-6 l=56.27e-6 m=1

* biquad 3, output integrator, into the 2 pF filter load
xb3 b3ip b3in b3op b3on vcm ibb3 vdd 0 ota_q3
iibb3 ibb3 0 {ibias}
cinb3p b3ip 0 1p
cinb3n b3in 0 1p
xrb3bp a3op b3in 0 rppd w=1e-6 l=32.23e-6 b=0 m=1
xrb3bn a3on b3ip 0 rppd w=1e-6 l=32.23e-6 b=0 m=1
xcb3zp b2on b3in cap_cmim w=14.26e-6 l=14.26e-6 m=1
xcb3zn b2op b3ip cap_cmim w=14.26e-6 l=14.26e-6 m=1
xcb3fp b3op b3in cap_cmim w=56.27e-6 l=56.27e-6 m=1
xcb3fn b3on b3ip cap_cmim w=56.27e-6 l=56.27e-6 m=1
xrb3dp b3op b3in 0 rppd w=1e-6 l=163.40e-6 b=0 m=1
xrb3dn b3on b3ip 0 rppd w=1e-6 l=163.40e-6 b=0 m=1
cl3p b3op 0 2p
cl3n b3on 0 2p

* every OTA output held at vstart for the operating point at t = 0
.ic v(c1op)={vstart} v(c1on)={vstart} v(a2op)={vstart} v(a2on)={vstart} v(b2op)={vstart} v(b2on)={vstart} v(a3op)={vstart} v(a3on)={vstart} v(b3op)={vstart} v(b3on)={vstart}

.control
set num_threads=1
tran 2n 10u
let ec1 = abs((v(c1op)+v(c1on))/2-0.4)
let ea2 = abs((v(a2op)+v(a2on))/2-0.4)
let eb2 = abs((v(b2op)+v(b2on))/2-0.4)
let ea3 = abs((v(a3op)+v(a3on))/2-0.4)
let eb3 = abs((v(b3op)+v(b3on))/2-0.4)
meas tran tc1 when ec1=0.01 fall=last
meas tran ta2 when ea2=0.01 fall=last
meas tran tb2 when eb2=0.01 fall=last
meas tran ta3 when ea3=0.01 fall=last
meas tran tb3 when eb3=0.01 fall=last
meas tran fc1 find ec1 at=10u
meas tran fa2 find ea2 at=10u
meas tran fb2 find eb2 at=10u
meas tran fa3 find ea3 at=10u
meas tran fb3 find eb3 at=10u
let tmax = tc1
let fmax = fc1
let tmax = (tmax+ta2+abs(tmax-ta2))/2
let fmax = (fmax+fa2+abs(fmax-fa2))/2
let tmax = (tmax+tb2+abs(tmax-tb2))/2
let fmax = (fmax+fb2+abs(fmax-fb2))/2
let tmax = (tmax+ta3+abs(tmax-ta3))/2
let fmax = (fmax+fa3+abs(fmax-fa3))/2
let tmax = (tmax+tb3+abs(tmax-tb3))/2
let fmax = (fmax+fb3+abs(fmax-fb3))/2
* an output still outside the band at the end counts as the whole run
let settle_us = tmax*1e6+(fmax gt 0.01)*(10-tmax*1e6)
let cm_error_mv = fmax*1e3
print settle_us cm_error_mv

alterparam vfrom=0
alterparam vstart=0
reset
tran 2n 10u
let ec1 = abs((v(c1op)+v(c1on))/2-0.4)
let ea2 = abs((v(a2op)+v(a2on))/2-0.4)
let eb2 = abs((v(b2op)+v(b2on))/2-0.4)
let ea3 = abs((v(a3op)+v(a3on))/2-0.4)
let eb3 = abs((v(b3op)+v(b3on))/2-0.4)
meas tran tc1 when ec1=0.01 fall=last
meas tran ta2 when ea2=0.01 fall=last
meas tran tb2 when eb2=0.01 fall=last
meas tran ta3 when ea3=0.01 fall=last
meas tran tb3 when eb3=0.01 fall=last
meas tran fc1 find ec1 at=10u
meas tran fa2 find ea2 at=10u
meas tran fb2 find eb2 at=10u
meas tran fa3 find ea3 at=10u
meas tran fb3 find eb3 at=10u
let tmax = tc1
let fmax = fc1
let tmax = (tmax+ta2+abs(tmax-ta2))/2
let fmax = (fmax+fa2+abs(fmax-fa2))/2
let tmax = (tmax+tb2+abs(tmax-tb2))/2
let fmax = (fmax+fb2+abs(fmax-fb2))/2
let tmax = (tmax+ta3+abs(tmax-ta3))/2
let fmax = (fmax+fa3+abs(fmax-fa3))/2
let tmax = (tmax+tb3+abs(tmax-tb3))/2
let fmax = (fmax+fb3+abs(fmax-fb3))/2
* an output still outside the band at the end counts as the whole run
let ramp_settle_us = tmax*1e6+(fmax gt 0.01)*(10-tmax*1e6)
let ramp_cm_error_mv = fmax*1e3
print ramp_settle_us ramp_cm_error_mv
.endc
.end
