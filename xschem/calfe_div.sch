v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {threshold and common-mode dividers, 2/3 of vref each} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=vref}
C {opin.sym} -300 -130 0 0 {name=p2 lab=vth}
C {opin.sym} -300 -100 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=vss}
C {ures.sym} 0 0 0 0 {name=xa[49:0]
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vref,a[48:0]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a[48:0],vth}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {50 Ru: 4 uA, 8 mV across the 1 kohm vref source} -40 50 0 0 0.18 0.18 {}
C {ures.sym} 200 0 0 0 {name=xb[99:0]
}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=vth,b[98:0]}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=b[98:0],vss}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
T {100 Ru} 160 50 0 0 0.18 0.18 {}
C {ures.sym} 400 0 0 0 {name=xc[49:0]
}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=vref,c[48:0]}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=c[48:0],vcm}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
T {50 Ru} 360 50 0 0 0.18 0.18 {}
C {ures.sym} 600 0 0 0 {name=xd[99:0]
}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=vcm,d[98:0]}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=d[98:0],vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
T {100 Ru} 560 50 0 0 0.18 0.18 {}
C {ucap.sym} 800 0 0 0 {name=xcth[3:0]
}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vth}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
T {4 Cu} 760 50 0 0 0.18 0.18 {}
C {ucap.sym} 1000 0 0 0 {name=xccm[7:0]
}
C {lab_pin.sym} 1000 -30 0 0 {name=l16 lab=vcm}
C {lab_pin.sym} 1000 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
T {8 Cu} 960 50 0 0 0.18 0.18 {}
