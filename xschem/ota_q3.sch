v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller OTA, sizing q3} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -380 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -380 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -380 -110 0 0 {name=p4 lab=outn}
C {ipin.sym} -380 -80 0 0 {name=p5 lab=vcm}
C {iopin.sym} -380 -50 0 0 {name=p6 lab=ib}
C {iopin.sym} -380 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 10 0 0 {name=p8 lab=vss}
T {bias} -40 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPB
l=0.4u
w=9.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ib diode, 1 uA/um like every pb mirror} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MPC
l=0.4u
w=4.875u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=nbc}
C {lab_pin.sym} -20 20 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -10 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 20 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {5 uA for the cascode biases} 90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNC
l=0.5u
w=7.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=nbc}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Vgs replica of M3C at its density} 90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RBC1
w=0.5e-6
l=11.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 270 0 1 {name=l13 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 0 330 0 1 {name=l14 sig_type=std_logic lab=pbm}
T {6k: with RBC2, M3 Vds 0.21 V} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RBC2
w=0.5e-6
l=65.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 410 0 1 {name=l15 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 0 470 0 1 {name=l16 sig_type=std_logic lab=vss}
T {34k} 90 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MT
l=0.4u
w=234u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 580 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 550 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {240 uA tail, 59 mV above saturation at ss 1.08 V} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MCT
l=0.4u
w=9.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l21 sig_type=std_logic lab=ct}
C {lab_pin.sym} -20 720 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 690 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA CMFB tail} 90 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MPA
l=0.4u
w=4.875u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 890 0 1 {name=l25 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 860 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 830 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 860 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {5 uA to the output-stage bias} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNA
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l29 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 1000 0 0 {name=l30 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 1030 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l32 sig_type=std_logic lab=vss}
T {L 1u, 10u wide: saturated at ff} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MNA2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1110 0 1 {name=l33 sig_type=std_logic lab=na2}
C {lab_pin.sym} -20 1140 0 0 {name=l34 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 1170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MNA2C
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1250 0 1 {name=l37 sig_type=std_logic lab=pb2}
C {lab_pin.sym} -20 1280 0 0 {name=l38 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 20 1310 0 1 {name=l39 sig_type=std_logic lab=na2}
C {lab_pin.sym} 20 1280 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cascode: MNA2 Vds near MNA} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MPD
l=0.4u
w=3.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1450 0 1 {name=l41 sig_type=std_logic lab=pb2}
C {lab_pin.sym} -20 1420 0 0 {name=l42 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 20 1390 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1420 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {own diode for M7, M8: their Cgd kicks stay off the tail} 90 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CB1
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1530 0 1 {name=l45 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 1590 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {1 pF: pb held to vdd} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=CB2
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1670 0 1 {name=l47 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 0 1730 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 pF: pb2 held to vdd} 90 1680 0 0 0.2 0.2 {}
T {first stage} 480 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -120 0 0 {name=M1
l=0.5u
w=320u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -90 0 1 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 -120 0 0 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 -150 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 -120 0 1 {name=l52 sig_type=std_logic lab=well}
T {320u/0.5u: Vsg lifts the tail at ff; well at vdd lifts it further} 610 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 20 0 0 {name=M2
l=0.5u
w=320u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 50 0 1 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 20 0 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 -10 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 20 0 1 {name=l56 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M1C
l=0.15u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 190 0 1 {name=l57 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 160 0 0 {name=l58 sig_type=std_logic lab=pcg}
C {lab_pin.sym} 540 130 0 1 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 160 0 1 {name=l60 sig_type=std_logic lab=tail}
T {L 0.15u: d1 pole above 1 GHz} 610 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=M2C
l=0.15u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 330 0 1 {name=l61 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 300 0 0 {name=l62 sig_type=std_logic lab=pcg}
C {lab_pin.sym} 540 270 0 1 {name=l63 sig_type=std_logic lab=d2}
C {lab_pin.sym} 540 300 0 1 {name=l64 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M3C
l=0.5u
w=192u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 410 0 1 {name=l65 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 440 0 0 {name=l66 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 540 470 0 1 {name=l67 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 440 0 1 {name=l68 sig_type=std_logic lab=vss}
T {W 192u: Vdsat 0.14 V at ff 85C} 610 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 580 0 0 {name=M4C
l=0.5u
w=192u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 550 0 1 {name=l69 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 580 0 0 {name=l70 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 540 610 0 1 {name=l71 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 580 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=M3
l=2.5u
w=600u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 690 0 1 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 720 0 0 {name=l74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 750 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=l76 sig_type=std_logic lab=vss}
T {2.5u long: flicker; 600u: Vdsat near its floor at ff} 610 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=M4
l=2.5u
w=600u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 830 0 1 {name=l77 sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 860 0 0 {name=l78 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 890 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 860 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MI1
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1030 0 1 {name=l81 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 1000 0 0 {name=l82 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 540 970 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {20 uA: CMFB fast path, pulls x up at start-up} 610 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1140 0 0 {name=MI2
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1170 0 1 {name=l85 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 1140 0 0 {name=l86 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 540 1110 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1140 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {capa.sym} 520 1280 0 0 {name=CW1
value=10f
m=1
}
C {lab_pin.sym} 520 1250 0 1 {name=l89 sig_type=std_logic lab=x1}
C {lab_pin.sym} 520 1310 0 1 {name=l90 sig_type=std_logic lab=vss}
T {wire load estimate} 610 1260 0 0 0.2 0.2 {}
C {capa.sym} 520 1420 0 0 {name=CW2
value=10f
m=1
}
C {lab_pin.sym} 520 1390 0 1 {name=l91 sig_type=std_logic lab=x2}
C {lab_pin.sym} 520 1450 0 1 {name=l92 sig_type=std_logic lab=vss}
T {wire load estimate} 610 1400 0 0 0.2 0.2 {}
C {capa.sym} 520 1560 0 0 {name=CW3
value=10f
m=1
}
C {lab_pin.sym} 520 1530 0 1 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 1590 0 1 {name=l94 sig_type=std_logic lab=vss}
T {wire load estimate} 610 1540 0 0 0.2 0.2 {}
C {capa.sym} 520 1700 0 0 {name=CW4
value=5f
m=1
}
C {lab_pin.sym} 520 1670 0 1 {name=l95 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 1730 0 1 {name=l96 sig_type=std_logic lab=vss}
T {wire load estimate} 610 1680 0 0 0.2 0.2 {}
C {capa.sym} 520 1840 0 0 {name=CW5
value=5f
m=1
}
C {lab_pin.sym} 520 1810 0 1 {name=l97 sig_type=std_logic lab=d2}
C {lab_pin.sym} 520 1870 0 1 {name=l98 sig_type=std_logic lab=vss}
T {wire load estimate} 610 1820 0 0 0.2 0.2 {}
T {second stage} 1000 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -120 0 0 {name=M5
l=0.13u
w=86u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -150 0 1 {name=l99 sig_type=std_logic lab=oip}
C {lab_pin.sym} 1020 -120 0 0 {name=l100 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 -90 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -120 0 1 {name=l102 sig_type=std_logic lab=vss}
T {gm2 7.3 mS: PM 60 deg at 3 pF; L 0.13u lifts x} 1130 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 20 0 0 {name=M6
l=0.13u
w=86u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -10 0 1 {name=l103 sig_type=std_logic lab=oin}
C {lab_pin.sym} 1020 20 0 0 {name=l104 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 50 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 20 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=M7
l=0.4u
w=279.5u
ng=43
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 190 0 1 {name=l107 sig_type=std_logic lab=oip}
C {lab_pin.sym} 1020 160 0 0 {name=l108 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1060 130 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 160 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {470 uA, Vdsat 0.13 V at ss} 1130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=M8
l=0.4u
w=279.5u
ng=43
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 330 0 1 {name=l111 sig_type=std_logic lab=oin}
C {lab_pin.sym} 1020 300 0 0 {name=l112 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1060 270 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 300 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RZ1
w=1e-6
l=2.82e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 410 0 1 {name=l115 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1040 470 0 1 {name=l116 sig_type=std_logic lab=z1}
T {800: zero near p2} 1130 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 580 0 0 {name=RZ2
w=1e-6
l=2.82e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 550 0 1 {name=l117 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1040 610 0 1 {name=l118 sig_type=std_logic lab=z2}
C {sg13g2_pr/cap_cmim.sym} 1040 720 0 0 {name=CC1
model=cap_cmim
w=28.28e-6
l=28.28e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 690 0 1 {name=l119 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1040 750 0 1 {name=l120 sig_type=std_logic lab=oip}
T {1.2 pF: UGB 320 MHz into 3 pF} 1130 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 860 0 0 {name=CC2
model=cap_cmim
w=28.28e-6
l=28.28e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 830 0 1 {name=l121 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1040 890 0 1 {name=l122 sig_type=std_logic lab=oin}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=RO1
w=10e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 970 0 1 {name=l123 sig_type=std_logic lab=oip}
C {lab_pin.sym} 1040 1030 0 1 {name=l124 sig_type=std_logic lab=outp}
T {20 ohm: loop probe split, sense past it} 1130 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1140 0 0 {name=RO2
w=10e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1110 0 1 {name=l125 sig_type=std_logic lab=oin}
C {lab_pin.sym} 1040 1170 0 1 {name=l126 sig_type=std_logic lab=outn}
C {capa.sym} 1040 1280 0 0 {name=CW6
value=20f
m=1
}
C {lab_pin.sym} 1040 1250 0 1 {name=l127 sig_type=std_logic lab=oip}
C {lab_pin.sym} 1040 1310 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire load estimate} 1130 1260 0 0 0.2 0.2 {}
C {capa.sym} 1040 1420 0 0 {name=CW7
value=20f
m=1
}
C {lab_pin.sym} 1040 1390 0 1 {name=l129 sig_type=std_logic lab=oin}
C {lab_pin.sym} 1040 1450 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire load estimate} 1130 1400 0 0 0.2 0.2 {}
T {common-mode feedback} 1520 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1560 -120 0 0 {name=RS1
w=0.5e-6
l=194.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 -150 0 1 {name=l131 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1560 -90 0 1 {name=l132 sig_type=std_logic lab=cms}
T {100k: CM sense, 3 % of the load} 1650 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 20 0 0 {name=RS2
w=0.5e-6
l=194.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 -10 0 1 {name=l133 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 50 0 1 {name=l134 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1560 160 0 0 {name=CS1
model=cap_cmim
w=8.16e-6
l=8.16e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1560 130 0 1 {name=l135 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1560 190 0 1 {name=l136 sig_type=std_logic lab=outp}
T {100 fF: sense flat to 100 MHz} 1650 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 300 0 0 {name=CS2
model=cap_cmim
w=8.16e-6
l=8.16e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1560 270 0 1 {name=l137 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1560 330 0 1 {name=l138 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MC1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 470 0 1 {name=l139 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 1540 440 0 0 {name=l140 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1580 410 0 1 {name=l141 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1580 440 0 1 {name=l142 sig_type=std_logic lab=ct}
T {10u/0.5u pair, 5 uA each} 1650 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 580 0 0 {name=MC2
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 610 0 1 {name=l143 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1540 580 0 0 {name=l144 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 550 0 1 {name=l145 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1580 580 0 1 {name=l146 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=MNB
l=2.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 690 0 1 {name=l147 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 1540 720 0 0 {name=l148 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 1580 750 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 720 0 1 {name=l150 sig_type=std_logic lab=vss}
T {1/30 of M3: M3 off when outputs are high} 1650 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 860 0 0 {name=RNB
w=0.5e-6
l=194e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 830 0 1 {name=l151 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 1560 890 0 1 {name=l152 sig_type=std_logic lab=nb}
T {100k with 24 pF of M3 gates: slow CM path well below the fast one} 1650 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MC4
l=0.5u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 970 0 1 {name=l153 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1540 1000 0 0 {name=l154 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1580 1030 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1000 0 1 {name=l156 sig_type=std_logic lab=vss}
T {L 0.5u: fast path pole above 150 MHz} 1650 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1140 0 0 {name=MC3
l=0.5u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1110 0 1 {name=l157 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1540 1140 0 0 {name=l158 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1580 1170 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1140 0 1 {name=l160 sig_type=std_logic lab=vss}
T {2x: 10 uA into MC5} 1650 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1280 0 0 {name=MC5
l=0.5u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1310 0 1 {name=l161 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1540 1280 0 0 {name=l162 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 1250 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1280 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {injector master, 1/2 of MI} 1650 1260 0 0 0.2 0.2 {}
C {capa.sym} 1560 1420 0 0 {name=CW8
value=5f
m=1
}
C {lab_pin.sym} 1560 1390 0 1 {name=l165 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1560 1450 0 1 {name=l166 sig_type=std_logic lab=vss}
T {wire load estimate} 1650 1400 0 0 0.2 0.2 {}
C {capa.sym} 1560 1560 0 0 {name=CW9
value=5f
m=1
}
C {lab_pin.sym} 1560 1530 0 1 {name=l167 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1560 1590 0 1 {name=l168 sig_type=std_logic lab=vss}
T {wire load estimate} 1650 1540 0 0 0.2 0.2 {}
C {capa.sym} 1560 1700 0 0 {name=CW10
value=10f
m=1
}
C {lab_pin.sym} 1560 1670 0 1 {name=l169 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1560 1730 0 1 {name=l170 sig_type=std_logic lab=vss}
T {wire load estimate} 1650 1680 0 0 0.2 0.2 {}
T {quiet well} 480 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 2100 0 0 {name=RW
w=0.5e-6
l=389e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 2070 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2130 0 1 {name=l172 sig_type=std_logic lab=well}
T {200k: the pair wells hold vdd's level without its ripple} 610 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2240 0 0 {name=MCW1
l=10u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2210 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2240 0 0 {name=l174 sig_type=std_logic lab=well}
C {lab_pin.sym} 540 2270 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2240 0 1 {name=l176 sig_type=std_logic lab=vss}
T {2 pF each, thick oxide: no gate leakage; pole 190 kHz} 610 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2380 0 0 {name=MCW2
l=10u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2350 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2380 0 0 {name=l178 sig_type=std_logic lab=well}
C {lab_pin.sym} 540 2410 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2380 0 1 {name=l180 sig_type=std_logic lab=vss}
T {cascode gate} -40 1820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=MR
l=0.15u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1970 0 1 {name=l181 sig_type=std_logic lab=pcg}
C {lab_pin.sym} -20 1940 0 0 {name=l182 sig_type=std_logic lab=pcg}
C {lab_pin.sym} 20 1910 0 1 {name=l183 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1940 0 1 {name=l184 sig_type=std_logic lab=tail}
T {replica of M1C, hung from the tail: M1 Vsd tracks its Vdsat} 90 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MS
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 1 {name=l185 sig_type=std_logic lab=pcg}
C {lab_pin.sym} -20 2080 0 0 {name=l186 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 2110 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l188 sig_type=std_logic lab=vss}
T {5 uA, mirror of MNA} 90 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1840 0 0 {name=CFF
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1560 1810 0 1 {name=l189 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1560 1870 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {0.2 pF supply feedforward: M3, M4 sink the tail's supply current, so the less matched MI1, MI2 carry less} 1650 1820 0 0 0.2 0.2 {}
