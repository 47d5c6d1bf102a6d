v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {calibration V-to-I: vref across R_t = 200 Ru, reference side of the 10:1 mirror} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=ib}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=cal_en}
C {ipin.sym} -300 -70 0 0 {name=p4 lab=fb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vfb}
C {opin.sym} -300 -10 0 0 {name=p6 lab=g}
C {opin.sym} -300 20 0 0 {name=p7 lab=pb}
C {opin.sym} -300 50 0 0 {name=p8 lab=nb}
C {opin.sym} -300 80 0 0 {name=p9 lab=en_b}
C {iopin.sym} -300 110 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p11 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=cal_en}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=en_b}
T {enable inverse} -40 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mb
l=2u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=pb}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vdd}
T {10 x 4u/2u: 1 uA a finger, Vsd 0.1 V} 160 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mpass
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=cal_en}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
T {passes 10 uA at Vgs 0.5 V} 360 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mclamp
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=en_b}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=ib}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=vss}
T {off: follower holds ib 50 to 75 mV under its on level, 0.2 V or more above the sink's 1 % knee} 560 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mpbup
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=cal_en}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=vdd}
T {off: PMOS sources cut} 760 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mnbsrc
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vdd}
T {1 uA to the NMOS bias} 960 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mnb
l=10u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=nb}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=vss}
T {10 x 1u/10u diode} -40 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=Mnbdn
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 190 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 180 220 0 0 {name=l28 lab=en_b}
C {lab_pin.sym} 220 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 220 220 0 1 {name=l30 lab=vss}
T {off: tail cut} 160 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=Mtail
l=10u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 190 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 380 220 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 420 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=l34 lab=vss}
T {0.33 uA: 0.15 uA pair, 0.18 uA cascode bias} 360 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M1a
l=10u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 190 0 1 {name=l35 lab=c1}
C {lab_pin.sym} 580 220 0 0 {name=l36 lab=fb}
C {lab_pin.sym} 620 250 0 1 {name=l37 lab=m1m}
C {lab_pin.sym} 620 220 0 1 {name=l38 lab=vss}
T {pair 2 x 20u/10u: 400 um2 a side for 0.3 mV sigma, Vgs 0.33 V at slow leaves the cascode room} 560 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=M1b
l=10u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 190 0 1 {name=l39 lab=m1m}
C {lab_pin.sym} 780 220 0 0 {name=l40 lab=fb}
C {lab_pin.sym} 820 250 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 820 220 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=M2a
l=10u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 190 0 1 {name=l43 lab=c2}
C {lab_pin.sym} 980 220 0 0 {name=l44 lab=vref}
C {lab_pin.sym} 1020 250 0 1 {name=l45 lab=m2m}
C {lab_pin.sym} 1020 220 0 1 {name=l46 lab=vss}
T {matches M1} 960 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M2b
l=10u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=m2m}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=vref}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=Mc1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 410 0 1 {name=l51 lab=d1}
C {lab_pin.sym} 180 440 0 0 {name=l52 lab=vbc}
C {lab_pin.sym} 220 470 0 1 {name=l53 lab=c1}
C {lab_pin.sym} 220 440 0 1 {name=l54 lab=vss}
T {cascode: 50 dB more output resistance} 160 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=Mc2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 410 0 1 {name=l55 lab=g}
C {lab_pin.sym} 380 440 0 0 {name=l56 lab=vbc}
C {lab_pin.sym} 420 470 0 1 {name=l57 lab=c2}
C {lab_pin.sym} 420 440 0 1 {name=l58 lab=vss}
T {matches Mc1} 360 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=Mcbsrc
l=2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 580 440 0 0 {name=l60 lab=pb}
C {lab_pin.sym} 620 470 0 1 {name=l61 lab=vbc}
C {lab_pin.sym} 620 440 0 1 {name=l62 lab=vdd}
T {0.18 uA} 560 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=Mcb
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 410 0 1 {name=l63 lab=vbc}
C {lab_pin.sym} 780 440 0 0 {name=l64 lab=vbc}
C {lab_pin.sym} 820 470 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 820 440 0 1 {name=l66 lab=vss}
T {cascode bias: 1/100 of the cascode W/L puts the pair drains 0.12 V above the tail} 760 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=Mcbdn
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 410 0 1 {name=l67 lab=vbc}
C {lab_pin.sym} 980 440 0 0 {name=l68 lab=en_b}
C {lab_pin.sym} 1020 470 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1020 440 0 1 {name=l70 lab=vss}
T {off: cascode bias cut} 960 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=ML1a
l=5u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l72 lab=d1}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=ml1m}
C {lab_pin.sym} 20 660 0 1 {name=l74 lab=vdd}
T {load 2 x 2.5u/5u: W/L of a mirror unit at a quarter of its area, mirror pole 1.4 MHz} -40 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=ML1b
l=5u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 1 {name=l75 lab=ml1m}
C {lab_pin.sym} 180 660 0 0 {name=l76 lab=d1}
C {lab_pin.sym} 220 690 0 1 {name=l77 lab=d1}
C {lab_pin.sym} 220 660 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=ML2a
l=5u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 380 660 0 0 {name=l80 lab=d1}
C {lab_pin.sym} 420 690 0 1 {name=l81 lab=ml2m}
C {lab_pin.sym} 420 660 0 1 {name=l82 lab=vdd}
T {matches ML1} 360 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=ML2b
l=5u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=ml2m}
C {lab_pin.sym} 580 660 0 0 {name=l84 lab=d1}
C {lab_pin.sym} 620 690 0 1 {name=l85 lab=g}
C {lab_pin.sym} 620 660 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=Mpa[19:0]
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 780 660 0 0 {name=l88 lab=g}
C {lab_pin.sym} 820 690 0 1 {name=l89 lab=mpm[19:0]}
C {lab_pin.sym} 820 660 0 1 {name=l90 lab=vdd}
T {twenty mirror units of 0.15 uA} 760 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 660 0 0 {name=Mpb[19:0]
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 1 {name=l91 lab=mpm[19:0]}
C {lab_pin.sym} 980 660 0 0 {name=l92 lab=g}
C {lab_pin.sym} 1020 690 0 1 {name=l93 lab=vfb}
C {lab_pin.sym} 1020 660 0 1 {name=l94 lab=vdd}
C {ures.sym} 0 880 0 0 {name=xrt[199:0]
}
C {lab_pin.sym} 0 850 0 0 {name=l95 lab=vfb,rt[198:0]}
C {lab_pin.sym} 0 910 0 0 {name=l96 lab=rt[198:0],vss}
C {lab_pin.sym} -20 880 0 0 {name=l97 lab=vss}
T {R_t = 200 Ru} -40 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=Mgup
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 850 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 180 880 0 0 {name=l99 lab=cal_en}
C {lab_pin.sym} 220 910 0 1 {name=l100 lab=g}
C {lab_pin.sym} 220 880 0 1 {name=l101 lab=vdd}
T {off: mirror cut; L 1u for low leakage} 160 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=Mra
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 850 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 380 880 0 0 {name=l103 lab=g}
C {lab_pin.sym} 420 910 0 1 {name=l104 lab=mrm}
C {lab_pin.sym} 420 880 0 1 {name=l105 lab=vdd}
T {replica unit of the mirror} 360 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=Mrb
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 850 0 1 {name=l106 lab=mrm}
C {lab_pin.sym} 580 880 0 0 {name=l107 lab=g}
C {lab_pin.sym} 620 910 0 1 {name=l108 lab=r}
C {lab_pin.sym} 620 880 0 1 {name=l109 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=Mrd
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 850 0 1 {name=l110 lab=r}
C {lab_pin.sym} 780 880 0 0 {name=l111 lab=r}
C {lab_pin.sym} 820 910 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 820 880 0 1 {name=l113 lab=vss}
T {sense diode, small for a fast sense} 760 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 0 {name=Mrm
l=1u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 850 0 1 {name=l114 lab=j}
C {lab_pin.sym} 980 880 0 0 {name=l115 lab=r}
C {lab_pin.sym} 1020 910 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1020 880 0 1 {name=l117 lab=vss}
T {four times the sense current of a half-current unit} 960 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mjsrc
l=2u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l119 lab=pb}
C {lab_pin.sym} 20 1130 0 1 {name=l120 lab=j}
C {lab_pin.sym} 20 1100 0 1 {name=l121 lab=vdd}
T {0.4 uA: boost stops at 0.2 uA a unit} -40 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=Mjdn
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1070 0 1 {name=l122 lab=j}
C {lab_pin.sym} 180 1100 0 0 {name=l123 lab=en_b}
C {lab_pin.sym} 220 1130 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l125 lab=vss}
T {off: boost cut} 160 1150 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1100 0 0 {name=x2
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 360 1100 0 0 {name=l126 lab=j}
C {lab_pin.sym} 440 1100 0 1 {name=l127 lab=kb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1100 0 0 {name=x3
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 560 1100 0 0 {name=l128 lab=kb}
C {lab_pin.sym} 640 1100 0 1 {name=l129 lab=kon}
T {boost on} 560 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=Mkon
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1070 0 1 {name=l130 lab=g}
C {lab_pin.sym} 780 1100 0 0 {name=l131 lab=kon}
C {lab_pin.sym} 820 1130 0 1 {name=l132 lab=kx}
C {lab_pin.sym} 820 1100 0 1 {name=l133 lab=vss}
T {thick oxide: pA off, so no offset current into g} 760 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=Mklim
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1070 0 1 {name=l134 lab=kx}
C {lab_pin.sym} 980 1100 0 0 {name=l135 lab=nb}
C {lab_pin.sym} 1020 1130 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1020 1100 0 1 {name=l137 lab=vss}
T {about 8 uA: 0.45 V/us on the 18 pF gate} 960 1150 0 0 0.18 0.18 {}
C {capa.sym} 0 1320 0 0 {name=C1
value=20f
m=1
}
C {lab_pin.sym} 0 1290 0 0 {name=l138 lab=g}
C {lab_pin.sym} 0 1350 0 0 {name=l139 lab=vss}
T {wire load estimate} -40 1370 0 0 0.18 0.18 {}
C {capa.sym} 200 1320 0 0 {name=C2
value=10f
m=1
}
C {lab_pin.sym} 200 1290 0 0 {name=l140 lab=vfb}
C {lab_pin.sym} 200 1350 0 0 {name=l141 lab=vss}
T {wire load estimate} 160 1370 0 0 0.18 0.18 {}
C {capa.sym} 400 1320 0 0 {name=C3
value=5f
m=1
}
C {lab_pin.sym} 400 1290 0 0 {name=l142 lab=d1}
C {lab_pin.sym} 400 1350 0 0 {name=l143 lab=vss}
T {wire load estimate} 360 1370 0 0 0.18 0.18 {}
C {capa.sym} 600 1320 0 0 {name=C4
value=5f
m=1
}
C {lab_pin.sym} 600 1290 0 0 {name=l144 lab=tail}
C {lab_pin.sym} 600 1350 0 0 {name=l145 lab=vss}
T {wire load estimate} 560 1370 0 0 0.18 0.18 {}
C {capa.sym} 800 1320 0 0 {name=C5
value=10f
m=1
}
C {lab_pin.sym} 800 1290 0 0 {name=l146 lab=pb}
C {lab_pin.sym} 800 1350 0 0 {name=l147 lab=vss}
T {wire load estimate} 760 1370 0 0 0.18 0.18 {}
C {capa.sym} 1000 1320 0 0 {name=C6
value=5f
m=1
}
C {lab_pin.sym} 1000 1290 0 0 {name=l148 lab=j}
C {lab_pin.sym} 1000 1350 0 0 {name=l149 lab=vss}
T {wire load estimate} 960 1370 0 0 0.18 0.18 {}
C {capa.sym} 0 1540 0 0 {name=C7
value=5f
m=1
}
C {lab_pin.sym} 0 1510 0 0 {name=l150 lab=r}
C {lab_pin.sym} 0 1570 0 0 {name=l151 lab=vss}
T {wire load estimate} -40 1590 0 0 0.18 0.18 {}
