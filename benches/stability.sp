Cretau loop stability: every OTA differential and common-mode loop in its biquad, and the V-to-I loop
.include $ROOT/benches/common/levels.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/common/cretau_ports.spice
.include $ROOT/benches/common/nominal.spice
.param band=0
.include $ROOT/benches/common/nominal_select.spice
.include $ROOT/benches/common/codeset.spice
.include $ROOT/benches/common/nodeset.spice

vsup vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iref vdd ibias {ibias}
vcal_en cal_en 0 0
vcal_rst cal_rst 0 0
vip ip 0 0.4
vin in 0 0.4
rip ip inp 100
rin in inn 100
cop outp 0 2p
con outn 0 2p

* injection across each OTA's output resistor: vt in series, it into the output stage side
vtq1a1p xdut.xfilter.xq1.v1p xdut.xfilter.xq1.xa1.oip dc 0 ac 0
vtq1a1n xdut.xfilter.xq1.v1n xdut.xfilter.xq1.xa1.oin dc 0 ac 0
itq1a1p 0 xdut.xfilter.xq1.xa1.oip dc 0 ac 0
itq1a1n 0 xdut.xfilter.xq1.xa1.oin dc 0 ac 0
vtq1a2p xdut.xfilter.m1p xdut.xfilter.xq1.xa2.oip dc 0 ac 0
vtq1a2n xdut.xfilter.m1n xdut.xfilter.xq1.xa2.oin dc 0 ac 0
itq1a2p 0 xdut.xfilter.xq1.xa2.oip dc 0 ac 0
itq1a2n 0 xdut.xfilter.xq1.xa2.oin dc 0 ac 0
vtq2a1p xdut.xfilter.xq2.v1p xdut.xfilter.xq2.xa1.oip dc 0 ac 0
vtq2a1n xdut.xfilter.xq2.v1n xdut.xfilter.xq2.xa1.oin dc 0 ac 0
itq2a1p 0 xdut.xfilter.xq2.xa1.oip dc 0 ac 0
itq2a1n 0 xdut.xfilter.xq2.xa1.oin dc 0 ac 0
vtq2a2p xdut.xfilter.m2p xdut.xfilter.xq2.xa2.oip dc 0 ac 0
vtq2a2n xdut.xfilter.m2n xdut.xfilter.xq2.xa2.oin dc 0 ac 0
itq2a2p 0 xdut.xfilter.xq2.xa2.oip dc 0 ac 0
itq2a2n 0 xdut.xfilter.xq2.xa2.oin dc 0 ac 0
vtq3a1p xdut.xfilter.xq3.v1p xdut.xfilter.xq3.xa1.oip dc 0 ac 0
vtq3a1n xdut.xfilter.xq3.v1n xdut.xfilter.xq3.xa1.oin dc 0 ac 0
itq3a1p 0 xdut.xfilter.xq3.xa1.oip dc 0 ac 0
itq3a1n 0 xdut.xfilter.xq3.xa1.oin dc 0 ac 0
vtq3a2p outn xdut.xfilter.xq3.xa2.oip dc 0 ac 0
vtq3a2n outp xdut.xfilter.xq3.xa2.oin dc 0 ac 0
itq3a2p 0 xdut.xfilter.xq3.xa2.oip dc 0 ac 0
itq3a2n 0 xdut.xfilter.xq3.xa2.oin dc 0 ac 0

* V-to-I loop of a second front end, broken at the amplifier's feedback input
vsup_vi vdd_vi 0 {vdd}
rref_vi vref_src vref_vi 1k
iib_vi ib_vi 0 {ibias}
ven_vi cal_en_vi 0 {vdd}
vrst_vi cal_rst_vi 0 {vdd}
xvi vref_vi ib_vi cal_en_vi fb vfb g pb nb en_b vdd_vi 0 calfe_vi
xramp g vref_vi nb cal_rst_vi ramp vdd_vi 0 calfe_ramp
xdiv vref_vi vth vcm_vi 0 calfe_div
xcmp ramp vth pb en_b cmp_vi vdd_vi 0 calfe_cmp
.nodeset v(g)=0.7 v(vfb)=0.6 v(fb)=0.6 v(pb)=0.76
vinj fb vfb dc 0 ac 0
iinj 0 vfb dc 0 ac 0

.control
set num_threads=1
op
* diff loop of q1a1
alter @vtq1a1p[acmag] = 1
alter @vtq1a1n[acmag] = 1
alter @vtq1a1n[acphase] = 180
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq1.xa1.oip) - v(xdut.xfilter.xq1.xa1.oin)) / (v(xdut.xfilter.xq1.v1p) - v(xdut.xfilter.xq1.v1n))
set tvplot = $curplot
alter @vtq1a1p[acmag] = 0
alter @vtq1a1n[acmag] = 0
alter @itq1a1p[acmag] = 1
alter @itq1a1n[acmag] = 1
alter @itq1a1n[acphase] = 180
ac dec 20 1e5 3e9
let ib = -(i(vtq1a1p) - i(vtq1a1n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq1a1p[acmag] = 0
alter @itq1a1n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_diff_deg = $&margin"
destroy all

* diff loop of q1a2
alter @vtq1a2p[acmag] = 1
alter @vtq1a2n[acmag] = 1
alter @vtq1a2n[acphase] = 180
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq1.xa2.oip) - v(xdut.xfilter.xq1.xa2.oin)) / (v(xdut.xfilter.m1p) - v(xdut.xfilter.m1n))
set tvplot = $curplot
alter @vtq1a2p[acmag] = 0
alter @vtq1a2n[acmag] = 0
alter @itq1a2p[acmag] = 1
alter @itq1a2n[acmag] = 1
alter @itq1a2n[acphase] = 180
ac dec 20 1e5 3e9
let ib = -(i(vtq1a2p) - i(vtq1a2n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq1a2p[acmag] = 0
alter @itq1a2n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_diff_deg = $&margin"
destroy all

* diff loop of q2a1
alter @vtq2a1p[acmag] = 1
alter @vtq2a1n[acmag] = 1
alter @vtq2a1n[acphase] = 180
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq2.xa1.oip) - v(xdut.xfilter.xq2.xa1.oin)) / (v(xdut.xfilter.xq2.v1p) - v(xdut.xfilter.xq2.v1n))
set tvplot = $curplot
alter @vtq2a1p[acmag] = 0
alter @vtq2a1n[acmag] = 0
alter @itq2a1p[acmag] = 1
alter @itq2a1n[acmag] = 1
alter @itq2a1n[acphase] = 180
ac dec 20 1e5 3e9
let ib = -(i(vtq2a1p) - i(vtq2a1n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq2a1p[acmag] = 0
alter @itq2a1n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_diff_deg = $&margin"
destroy all

* diff loop of q2a2
alter @vtq2a2p[acmag] = 1
alter @vtq2a2n[acmag] = 1
alter @vtq2a2n[acphase] = 180
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq2.xa2.oip) - v(xdut.xfilter.xq2.xa2.oin)) / (v(xdut.xfilter.m2p) - v(xdut.xfilter.m2n))
set tvplot = $curplot
alter @vtq2a2p[acmag] = 0
alter @vtq2a2n[acmag] = 0
alter @itq2a2p[acmag] = 1
alter @itq2a2n[acmag] = 1
alter @itq2a2n[acphase] = 180
ac dec 20 1e5 3e9
let ib = -(i(vtq2a2p) - i(vtq2a2n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq2a2p[acmag] = 0
alter @itq2a2n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_diff_deg = $&margin"
destroy all

* diff loop of q3a1
alter @vtq3a1p[acmag] = 1
alter @vtq3a1n[acmag] = 1
alter @vtq3a1n[acphase] = 180
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq3.xa1.oip) - v(xdut.xfilter.xq3.xa1.oin)) / (v(xdut.xfilter.xq3.v1p) - v(xdut.xfilter.xq3.v1n))
set tvplot = $curplot
alter @vtq3a1p[acmag] = 0
alter @vtq3a1n[acmag] = 0
alter @itq3a1p[acmag] = 1
alter @itq3a1n[acmag] = 1
alter @itq3a1n[acphase] = 180
ac dec 20 1e5 3e9
let ib = -(i(vtq3a1p) - i(vtq3a1n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq3a1p[acmag] = 0
alter @itq3a1n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_diff_deg = $&margin"
destroy all

* diff loop of q3a2
alter @vtq3a2p[acmag] = 1
alter @vtq3a2n[acmag] = 1
alter @vtq3a2n[acphase] = 180
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq3.xa2.oip) - v(xdut.xfilter.xq3.xa2.oin)) / (v(outn) - v(outp))
set tvplot = $curplot
alter @vtq3a2p[acmag] = 0
alter @vtq3a2n[acmag] = 0
alter @itq3a2p[acmag] = 1
alter @itq3a2n[acmag] = 1
alter @itq3a2n[acphase] = 180
ac dec 20 1e5 3e9
let ib = -(i(vtq3a2p) - i(vtq3a2n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq3a2p[acmag] = 0
alter @itq3a2n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_diff_deg = $&margin"
destroy all

* cm loop of q1a1
alter @vtq1a1p[acmag] = 1
alter @vtq1a1n[acmag] = 1
alter @vtq1a1n[acphase] = 0
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq1.xa1.oip) + v(xdut.xfilter.xq1.xa1.oin)) / (v(xdut.xfilter.xq1.v1p) + v(xdut.xfilter.xq1.v1n))
set tvplot = $curplot
alter @vtq1a1p[acmag] = 0
alter @vtq1a1n[acmag] = 0
alter @itq1a1p[acmag] = 1
alter @itq1a1n[acmag] = 1
alter @itq1a1n[acphase] = 0
ac dec 20 1e5 3e9
let ib = -(i(vtq1a1p) + i(vtq1a1n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq1a1p[acmag] = 0
alter @itq1a1n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_cm_deg = $&margin"
destroy all

* cm loop of q1a2
alter @vtq1a2p[acmag] = 1
alter @vtq1a2n[acmag] = 1
alter @vtq1a2n[acphase] = 0
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq1.xa2.oip) + v(xdut.xfilter.xq1.xa2.oin)) / (v(xdut.xfilter.m1p) + v(xdut.xfilter.m1n))
set tvplot = $curplot
alter @vtq1a2p[acmag] = 0
alter @vtq1a2n[acmag] = 0
alter @itq1a2p[acmag] = 1
alter @itq1a2n[acmag] = 1
alter @itq1a2n[acphase] = 0
ac dec 20 1e5 3e9
let ib = -(i(vtq1a2p) + i(vtq1a2n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq1a2p[acmag] = 0
alter @itq1a2n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_cm_deg = $&margin"
destroy all

* cm loop of q2a1
alter @vtq2a1p[acmag] = 1
alter @vtq2a1n[acmag] = 1
alter @vtq2a1n[acphase] = 0
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq2.xa1.oip) + v(xdut.xfilter.xq2.xa1.oin)) / (v(xdut.xfilter.xq2.v1p) + v(xdut.xfilter.xq2.v1n))
set tvplot = $curplot
alter @vtq2a1p[acmag] = 0
alter @vtq2a1n[acmag] = 0
alter @itq2a1p[acmag] = 1
alter @itq2a1n[acmag] = 1
alter @itq2a1n[acphase] = 0
ac dec 20 1e5 3e9
let ib = -(i(vtq2a1p) + i(vtq2a1n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq2a1p[acmag] = 0
alter @itq2a1n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_cm_deg = $&margin"
destroy all

* cm loop of q2a2
alter @vtq2a2p[acmag] = 1
alter @vtq2a2n[acmag] = 1
alter @vtq2a2n[acphase] = 0
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq2.xa2.oip) + v(xdut.xfilter.xq2.xa2.oin)) / (v(xdut.xfilter.m2p) + v(xdut.xfilter.m2n))
set tvplot = $curplot
alter @vtq2a2p[acmag] = 0
alter @vtq2a2n[acmag] = 0
alter @itq2a2p[acmag] = 1
alter @itq2a2n[acmag] = 1
alter @itq2a2n[acphase] = 0
ac dec 20 1e5 3e9
let ib = -(i(vtq2a2p) + i(vtq2a2n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq2a2p[acmag] = 0
alter @itq2a2n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_cm_deg = $&margin"
destroy all

* cm loop of q3a1
alter @vtq3a1p[acmag] = 1
alter @vtq3a1n[acmag] = 1
alter @vtq3a1n[acphase] = 0
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq3.xa1.oip) + v(xdut.xfilter.xq3.xa1.oin)) / (v(xdut.xfilter.xq3.v1p) + v(xdut.xfilter.xq3.v1n))
set tvplot = $curplot
alter @vtq3a1p[acmag] = 0
alter @vtq3a1n[acmag] = 0
alter @itq3a1p[acmag] = 1
alter @itq3a1n[acmag] = 1
alter @itq3a1n[acphase] = 0
ac dec 20 1e5 3e9
let ib = -(i(vtq3a1p) + i(vtq3a1n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq3a1p[acmag] = 0
alter @itq3a1n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_cm_deg = $&margin"
destroy all

* cm loop of q3a2
alter @vtq3a2p[acmag] = 1
alter @vtq3a2n[acmag] = 1
alter @vtq3a2n[acphase] = 0
ac dec 20 1e5 3e9
let tv = -(v(xdut.xfilter.xq3.xa2.oip) + v(xdut.xfilter.xq3.xa2.oin)) / (v(outn) + v(outp))
set tvplot = $curplot
alter @vtq3a2p[acmag] = 0
alter @vtq3a2n[acmag] = 0
alter @itq3a2p[acmag] = 1
alter @itq3a2n[acmag] = 1
alter @itq3a2n[acphase] = 0
ac dec 20 1e5 3e9
let ib = -(i(vtq3a2p) + i(vtq3a2n)) / 2
let ti = (1 - ib) / ib
let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
alter @itq3a2p[acmag] = 0
alter @itq3a2n[acmag] = 0
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let margin = 180 + phase
echo "pm_cm_deg = $&margin"
destroy all

* V-to-I loop
alter @vinj[acmag] = 1
ac dec 20 1 1g
let p_ratio = v(vfb) / v(fb)
set pplot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
let i_lr = -i(vinj)
let q_ratio = (1 - i_lr) / i_lr
let loop = -(1 + q_ratio * {$pplot}.p_ratio) / (q_ratio + 2 - {$pplot}.p_ratio)
let loop_mag = abs(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_cross when loop_mag=1 fall=1
meas ac phase_cross find loop_deg at=f_cross
let margin = 180 + phase_cross
echo "pm_vi_deg = $&margin"
.endc
.end
