calfe V-to-I loop gain, Tian injection at the amplifier's feedback input
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/xschem/ures.spice
.include ../../build/xschem/ucap.spice
.include ../../build/xschem/calfe_vi.spice
.include ../../build/xschem/calfe_ramp.spice
.include ../../build/xschem/calfe_div.spice
.include ../../build/xschem/calfe_cmp.spice
.param vdd=1.2 vref=0.6 ibias=10u
.temp 27
.options method=gear reltol=1e-4 klu

* the front end as calfe.spice wires it, with the loop opened between vfb and fb
vsup vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rref vrefs vref 1k
iib ib 0 {ibias}
ven cal_en 0 {vdd}
vrst cal_rst 0 {vdd}
xvi vref ib cal_en fb vfb g pb nb en_b vdd 0 calfe_vi
xramp g vref nb cal_rst ramp vdd 0 calfe_ramp
xdiv vref vth vcm 0 calfe_div
xcmp ramp vth pb en_b cmp vdd 0 calfe_cmp

* the loop has a second state with Mp in triode: start the operating point near the first
.nodeset v(g)=0.7 v(vfb)=0.6 v(fb)=0.6 v(pb)=0.76

* injection: series source from vfb to fb, shunt current into vfb
vinj fb vfb dc 0 ac 1
iinj 0 vfb dc 0 ac 0

.control
set num_threads=1
op
print v(vfb) v(fb) v(g) v(xvi.tail) v(xvi.c2) v(xvi.d1) v(xvi.vbc)

ac dec 40 1 1g
let p_ratio = v(vfb) / v(fb)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let i_lr = -i(vinj)
let q_ratio = (1 - i_lr) / i_lr
let loop = -(1 + q_ratio * ac1.p_ratio) / (q_ratio + 2 - ac1.p_ratio)
let loop_mag = abs(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac dc_gain_db find vdb(loop) at=1
meas ac f_cross_hz when loop_mag=1 fall=1
meas ac phase_cross find loop_deg at=f_cross_hz
let pm_vi_deg = 180 + phase_cross
let f_cross_mhz = f_cross_hz / 1e6
print dc_gain_db pm_vi_deg f_cross_mhz
.endc
.end
