Bias distribution: each sink against the 10 uA input, vdd swept 1.08 to 1.32 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../build/xschem/bias.spice
.param vdd=1.2 ibias=10u
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd iin {ibias}
x1 iin ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* six OTA bias diodes, as MPB in the OTA, each through a sense source
vs1 vdd d1 0
vs2 vdd d2 0
vs3 vdd d3 0
vs4 vdd d4 0
vs5 vdd d5 0
vs6 vdd d6 0
xd1 ib1 ib1 d1 d1 sg13_lv_pmos w=6.5u l=0.4u ng=1 m=1
xd2 ib2 ib2 d2 d2 sg13_lv_pmos w=6.5u l=0.4u ng=1 m=1
xd3 ib3 ib3 d3 d3 sg13_lv_pmos w=6.5u l=0.4u ng=1 m=1
xd4 ib4 ib4 d4 d4 sg13_lv_pmos w=6.5u l=0.4u ng=1 m=1
xd5 ib5 ib5 d5 d5 sg13_lv_pmos w=6.5u l=0.4u ng=1 m=1
xd6 ib6 ib6 d6 d6 sg13_lv_pmos w=6.5u l=0.4u ng=1 m=1

* the two spares at the ends of their range
vs7 ib7 0 0.35
vs8 ib8 0 1.0

.control
set num_threads=1
dc vdd 1.08 1.32 0.02
let ir = @iref[current]
let e1 = abs(i(vs1)/ir-1)
let e2 = abs(i(vs2)/ir-1)
let e3 = abs(i(vs3)/ir-1)
let e4 = abs(i(vs4)/ir-1)
let e5 = abs(i(vs5)/ir-1)
let e6 = abs(i(vs6)/ir-1)
let e7 = abs(-i(vs7)/ir-1)
let e8 = abs(-i(vs8)/ir-1)
let eall = e1
foreach k 2 3 4 5 6 7 8
  let eall = (eall+e$k+abs(eall-e$k))/2
end
meas dc emax max eall
meas dc eota max e1
meas dc vinmax max v(iin)
meas dc vibmin min v(ib1)
let sink_error_pct = emax*100
let ota_sink_error_pct = eota*100
print sink_error_pct ota_sink_error_pct vinmax vibmin
.endc
.end
