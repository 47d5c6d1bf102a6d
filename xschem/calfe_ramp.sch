v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {calibration ramp: 0.3 uA mirror output into C_t = 94 Cu} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=g}
C {ipin.sym} -300 -130 0 0 {name=p2 lab=cal_rst}
C {opin.sym} -300 -100 0 0 {name=p3 lab=ramp}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Moa
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mom}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {one mirror unit: 0.3 uA, Vsd 0.68 V at 0.40 V ramp} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mob
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=mom}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=g}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=ramp}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Msw
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=ramp}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=cal_rst}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {thick oxide: 15 pA at fast, 0.7 mV at slow} 360 50 0 0 0.18 0.18 {}
C {ucap.sym} 600 0 0 0 {name=xct[93:0]
}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=ramp}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=vss}
T {C_t = 94 Cu} 560 50 0 0 0.18 0.18 {}
C {capa.sym} 800 0 0 0 {name=C1
value=10f
m=1
}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=ramp}
C {lab_pin.sym} 800 30 0 0 {name=l17 lab=vss}
T {wire load estimate} 760 50 0 0 0.18 0.18 {}
