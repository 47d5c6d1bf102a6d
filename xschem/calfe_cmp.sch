v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ramp comparator: two resistively loaded PMOS stages, common-source stage, kit inverters} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=ramp}
C {ipin.sym} -300 -130 0 0 {name=p2 lab=vth}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=pb}
C {ipin.sym} -300 -70 0 0 {name=p4 lab=en_b}
C {opin.sym} -300 -40 0 0 {name=p5 lab=cmp}
C {iopin.sym} -300 -10 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mt1
l=2u
w=80u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=cs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {20 uA tail} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1
l=1u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=cs}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ramp}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=da}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=cs}
T {100 um2: 0.3 mV offset sigma; L 1u keeps channel charge off the ramp} 160 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2
l=1u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=cs}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vth}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=o1}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=cs}
T {matches M1} 360 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNa
l=5u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=da}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=da}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {load 80u/5u: weak inversion keeps M1 saturated at a zero ramp; 400 um2 for offset} 560 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNb
l=5u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=o1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=da}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {matches MNa} 760 50 0 0 0.18 0.18 {}
C {ures.sym} 1000 0 0 0 {name=xro[119:0]
}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=o1,ro[118:0]}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=ro[118:0],da}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=vss}
T {120 Ru across the mirror sets the gain and keeps o1 fast} 960 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mt2
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=cs2}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=vdd}
T {8 uA tail} -40 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M3
l=0.5u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 190 0 1 {name=l28 lab=cs2}
C {lab_pin.sym} 180 220 0 0 {name=l29 lab=da}
C {lab_pin.sym} 220 250 0 1 {name=l30 lab=d3}
C {lab_pin.sym} 220 220 0 1 {name=l31 lab=cs2}
T {stage 2 pair} 160 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=M4
l=0.5u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 190 0 1 {name=l32 lab=cs2}
C {lab_pin.sym} 380 220 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 420 250 0 1 {name=l34 lab=o2}
C {lab_pin.sym} 420 220 0 1 {name=l35 lab=cs2}
T {matches M3} 360 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MN3
l=1u
w=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 190 0 1 {name=l36 lab=d3}
C {lab_pin.sym} 580 220 0 0 {name=l37 lab=d3}
C {lab_pin.sym} 620 250 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l39 lab=vss}
T {stage 2 mirror} 560 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MN4
l=1u
w=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 190 0 1 {name=l40 lab=o2}
C {lab_pin.sym} 780 220 0 0 {name=l41 lab=d3}
C {lab_pin.sym} 820 250 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l43 lab=vss}
T {matches MN3} 760 270 0 0 0.18 0.18 {}
C {ures.sym} 1000 220 0 0 {name=xro2[99:0]
}
C {lab_pin.sym} 1000 190 0 0 {name=l44 lab=o2,ro2[98:0]}
C {lab_pin.sym} 1000 250 0 0 {name=l45 lab=ro2[98:0],d3}
C {lab_pin.sym} 980 220 0 0 {name=l46 lab=vss}
T {100 Ru: stage 2 stays linear and fast} 960 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MS4
l=2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=o4}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=o2}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=vss}
T {same density as the mirror before it: trips where its output meets its diode} -40 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=Mt4
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 180 440 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 220 470 0 1 {name=l53 lab=o4}
C {lab_pin.sym} 220 440 0 1 {name=l54 lab=vdd}
T {2 uA: the output node carries about 40 fF of drawn wiring} 160 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=Mlastdn
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 410 0 1 {name=l55 lab=o2}
C {lab_pin.sym} 380 440 0 0 {name=l56 lab=en_b}
C {lab_pin.sym} 420 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 420 440 0 1 {name=l58 lab=vss}
T {off: last stage cut} 360 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=Mo4dn
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 410 0 1 {name=l59 lab=o4}
C {lab_pin.sym} 580 440 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} 620 470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 620 440 0 1 {name=l62 lab=vss}
T {off: cmp low} 560 490 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 440 0 0 {name=x1
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 760 440 0 0 {name=l63 lab=o4}
C {lab_pin.sym} 840 440 0 1 {name=l64 lab=n1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 440 0 0 {name=x2
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 960 440 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 1040 440 0 1 {name=l66 lab=cmp}
T {cmp rises as the ramp crosses vth} 960 490 0 0 0.18 0.18 {}
C {capa.sym} 0 660 0 0 {name=C1
value=10f
m=1
}
C {lab_pin.sym} 0 630 0 0 {name=l67 lab=cs}
C {lab_pin.sym} 0 690 0 0 {name=l68 lab=vss}
T {wire load estimate} -40 710 0 0 0.18 0.18 {}
C {capa.sym} 200 660 0 0 {name=C2
value=5f
m=1
}
C {lab_pin.sym} 200 630 0 0 {name=l69 lab=da}
C {lab_pin.sym} 200 690 0 0 {name=l70 lab=vss}
T {wire load estimate} 160 710 0 0 0.18 0.18 {}
C {capa.sym} 400 660 0 0 {name=C3
value=5f
m=1
}
C {lab_pin.sym} 400 630 0 0 {name=l71 lab=o1}
C {lab_pin.sym} 400 690 0 0 {name=l72 lab=vss}
T {wire load estimate} 360 710 0 0 0.18 0.18 {}
C {capa.sym} 600 660 0 0 {name=C4
value=5f
m=1
}
C {lab_pin.sym} 600 630 0 0 {name=l73 lab=o2}
C {lab_pin.sym} 600 690 0 0 {name=l74 lab=vss}
T {wire load estimate} 560 710 0 0 0.18 0.18 {}
C {capa.sym} 800 660 0 0 {name=C6
value=5f
m=1
}
C {lab_pin.sym} 800 630 0 0 {name=l75 lab=o4}
C {lab_pin.sym} 800 690 0 0 {name=l76 lab=vss}
T {wire load estimate} 760 710 0 0 0.18 0.18 {}
