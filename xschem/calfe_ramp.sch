v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {calibration ramp: 0.3 uA mirror output into C_t = 89 Cu} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=g}
C {ipin.sym} -300 -130 0 0 {name=p2 lab=vref}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=nb}
C {ipin.sym} -300 -70 0 0 {name=p4 lab=cal_rst}
C {opin.sym} -300 -40 0 0 {name=p5 lab=ramp}
C {iopin.sym} -300 -10 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Moa[1:0]
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mom[1:0]}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {two mirror units against twenty: 0.3 uA, half the ratio error of one} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mob[1:0]
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=mom[1:0]}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=g}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=mo}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mco
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=mo}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=ramp}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=mo}
T {cascode: holds Mo at the Vsd of Mp while the ramp runs 0 to 0.40 V} 360 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mcr
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vcas}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vref}
T {cascode replica from vref at the same 0.3 uA} 560 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mcrs
l=10u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vcas}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {0.3 uA from nb} 760 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=Msw
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=ramp}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=cal_rst}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
T {thick oxide reset: pA off at fast, 0.3 mV on at slow} 960 50 0 0 0.18 0.18 {}
C {ucap.sym} 0 220 0 0 {name=xct[88:0]
}
C {lab_pin.sym} 0 190 0 0 {name=l25 lab=ramp}
C {lab_pin.sym} 0 250 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=vss}
T {C_t = 89 Cu, each with its plate fringe} -40 270 0 0 0.18 0.18 {}
C {capa.sym} 200 220 0 0 {name=C1
value=81f
m=1
}
C {lab_pin.sym} 200 190 0 0 {name=l28 lab=ramp}
C {lab_pin.sym} 200 250 0 0 {name=l29 lab=vss}
T {drawn block: ramp to vss, vdd and pb less the units' plate fringe} 160 270 0 0 0.18 0.18 {}
C {capa.sym} 400 220 0 0 {name=C2
value=17f
m=1
}
C {lab_pin.sym} 400 190 0 0 {name=l30 lab=mo}
C {lab_pin.sym} 400 250 0 0 {name=l31 lab=vss}
T {wire load of the drawn block} 360 270 0 0 0.18 0.18 {}
