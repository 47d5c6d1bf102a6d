calfe ramp time against alpha N R_t C_t, settled, with supply ripple and from a cold start
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/xschem/ures.spice
.include ../build/xschem/ucap.spice
.include ../build/xschem/calfe_vi.spice
.include ../build/xschem/calfe_ramp.spice
.include ../build/xschem/calfe_div.spice
.include ../build/xschem/calfe_cmp.spice
.include ../spice/calfe.spice
.param vdd=1.2 vref=0.6 ibias=10u
.temp 27
.options method=gear reltol=1e-4 klu

* front end on from the operating point, reset released at 2 us
vsup vdd 0 dc {vdd} sin({vdd} 0 32e6)
vrefsrc vrefs 0 {vref}
rref vrefs vref 1k
iib ib 0 {ibias}
ven cal_en 0 pwl(0 {vdd} 20u {vdd})
vrst cal_rst 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xdut vref ib cal_en cal_rst cmp vcm vdd 0 calfe
ccmp cmp 0 5f

* the V-to-I loop has a second state with the mirror in triode: start near the first
.nodeset v(xdut.vfb)=0.6 v(xdut.g)={vdd-0.5}

* leakage of a second ramp cell: mirror off, switch off, node at the threshold
xleak vdd vref 0 0 rleak vdd 0 calfe_ramp
vleak rleak 0 0.4

* one unit resistor at mid-string bias, one unit capacitor at mid-ramp bias
xru rup rum 0 ures
vrup rup 0 0.303
vrum rum 0 0.3
xcu cut 0 0 ucap
vcu cut 0 dc 0.2 ac 1

.control
set num_threads=1
op
let vdd_v = v(vdd)
let half_v = vdd_v / 2
set vsupply = "$&vdd_v"
set half = "$&half_v"
let ru_ohm = 0.003 / i(vrum)
let leak_a = -i(vleak)
set ru = "$&ru_ohm"
set leak = "$&leak_a"
print v(xdut.vfb) v(vref) v(xdut.g)
ac lin 1 1meg 1meg
let cu_f = imag(-i(vcu)) / (2 * pi * 1e6)
set cu = "$&cu_f"
save v(cmp) v(cal_rst) v(xdut.ramp) v(xdut.vth) v(vcm) i(vsup)

* settled
tran 1n 10u 0 2n
let vdiff = v(xdut.ramp) - v(xdut.vth)
meas tran t_lo when v(xdut.ramp)=0.1 rise=1
meas tran t_hi when v(xdut.ramp)=0.3 rise=1
meas tran t_cross when vdiff=0 rise=1
meas tran t_cmp when v(cmp)=$half rise=1 td=2.1u
meas tran v_reset find v(xdut.ramp) at=1.99u
meas tran v_start find v(xdut.ramp) at=2.05u
meas tran vth_v find v(xdut.vth) at=4u
meas tran vcm_on find v(vcm) at=4u
meas tran idd_on avg i(vsup) from=1.5u to=1.95u
let ramp_us = (t_cmp - 2.0005e-6) * 1e6
let ramp_expected_us = (2 / 3) * 10 * 200 * $ru * 94 * $cu * 1e6
let ramp_ratio = ramp_us / ramp_expected_us
let nt = ramp_us / 0.03125
let i_ramp = 94 * $cu * 0.2 / (t_hi - t_lo)
let leak_ratio_pct = 100 * abs($leak) / i_ramp
let reset_mv = 1000 * v_reset
let start_mv = 1000 * v_start
let cmp_delay_ns = (t_cmp - t_cross) * 1e9
let idd_on_ua = -1e6 * idd_on
set ramp_settled = "$&ramp_us"
echo "ru_ohm = $ru"
echo "cu_f = $cu"
print ramp_us ramp_expected_us ramp_ratio nt
print leak_ratio_pct reset_mv start_mv cmp_delay_ns
print idd_on_ua vth_v vcm_on i_ramp

* 30 mVpp at 32 MHz on vdd
alter @vsup[sin] = [ $vsupply 0.015 32e6 ]
tran 1n 10u 0 2n
meas tran t_cmp_ripple when v(cmp)=$half rise=1 td=2.1u
let ramp_ripple_us = (t_cmp_ripple - 2.0005e-6) * 1e6
let ripple_shift_pct = 100 * (ramp_ripple_us - $ramp_settled) / $ramp_settled
print ramp_ripple_us ripple_shift_pct

* cold start: front end off until 1 us, reset released 2 us later
alter @vsup[sin] = [ $vsupply 0 32e6 ]
alter @ven[pwl] = [ 0 0 1u 0 1.001u $vsupply 20u $vsupply ]
alter @vrst[pwl] = [ 0 $vsupply 3u $vsupply 3.001u 0 ]
tran 1n 12u 0 2n
meas tran t_cmp_cold when v(cmp)=$half rise=1 td=3.1u
meas tran idd_off avg i(vsup) from=0.5u to=0.95u
meas tran vcm_off find v(vcm) at=0.9u
let ramp_cold_us = (t_cmp_cold - 3.0005e-6) * 1e6
let settle_shift_pct = 100 * (ramp_cold_us - $ramp_settled) / $ramp_settled
let idd_off_ua = -1e6 * idd_off
print ramp_cold_us settle_shift_pct idd_off_ua vcm_off
.endc
.end
