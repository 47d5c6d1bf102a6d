v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias distribution: 10 uA in, eight 10 uA sinks} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -380 -200 0 0 {name=p1 lab=iin}
C {iopin.sym} -380 -170 0 0 {name=p2 lab=ib1}
C {iopin.sym} -380 -140 0 0 {name=p3 lab=ib2}
C {iopin.sym} -380 -110 0 0 {name=p4 lab=ib3}
C {iopin.sym} -380 -80 0 0 {name=p5 lab=ib4}
C {iopin.sym} -380 -50 0 0 {name=p6 lab=ib5}
C {iopin.sym} -380 -20 0 0 {name=p7 lab=ib6}
C {iopin.sym} -380 10 0 0 {name=p8 lab=ib7}
C {iopin.sym} -380 40 0 0 {name=p9 lab=ib8}
C {iopin.sym} -380 70 0 0 {name=p10 lab=vdd}
C {iopin.sym} -380 100 0 0 {name=p11 lab=vss}
T {reference} -40 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R0
w=0.5e-6
l=34.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -150 0 1 {name=l1 sig_type=std_logic lab=iin}
C {lab_pin.sym} 0 -90 0 1 {name=l2 sig_type=std_logic lab=nbb}
T {18k: cascode gates 0.18 V over the mirror gates} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MCI
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=nbb}
C {lab_pin.sym} -20 20 0 0 {name=l4 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=nin}
C {lab_pin.sym} 20 20 0 1 {name=l6 sig_type=std_logic lab=vss}
T {input cascode} 90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MBI
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=nin}
C {lab_pin.sym} -20 160 0 0 {name=l8 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l10 sig_type=std_logic lab=vss}
T {L 4u: matching, Vgs above Vdsat at ff 85C} 90 140 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=CW1
value=10f
m=1
}
C {lab_pin.sym} 0 270 0 1 {name=l11 sig_type=std_logic lab=iin}
C {lab_pin.sym} 0 330 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wire load estimate} 90 280 0 0 0.2 0.2 {}
C {capa.sym} 0 440 0 0 {name=CW2
value=20f
m=1
}
C {lab_pin.sym} 0 410 0 1 {name=l13 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 0 470 0 1 {name=l14 sig_type=std_logic lab=vss}
T {wire load estimate} 90 420 0 0 0.2 0.2 {}
T {outputs 1 to 4} 480 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -120 0 0 {name=MC1
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -150 0 1 {name=l15 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 500 -120 0 0 {name=l16 sig_type=std_logic lab=iin}
C {lab_pin.sym} 540 -90 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 -120 0 1 {name=l18 sig_type=std_logic lab=vss}
T {cascode: 10 uA flat from 0.35 V} 610 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 20 0 0 {name=MB1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -10 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 500 20 0 0 {name=l20 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 540 50 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 20 0 1 {name=l22 sig_type=std_logic lab=vss}
T {mirror, same Vds as MBI} 610 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MC2
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 130 0 1 {name=l23 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 500 160 0 0 {name=l24 sig_type=std_logic lab=iin}
C {lab_pin.sym} 540 190 0 1 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MB2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 270 0 1 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 500 300 0 0 {name=l28 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 540 330 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MC3
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 410 0 1 {name=l31 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 500 440 0 0 {name=l32 sig_type=std_logic lab=iin}
C {lab_pin.sym} 540 470 0 1 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 540 440 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 580 0 0 {name=MB3
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 550 0 1 {name=l35 sig_type=std_logic lab=n3}
C {lab_pin.sym} 500 580 0 0 {name=l36 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 540 610 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 580 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MC4
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 690 0 1 {name=l39 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 500 720 0 0 {name=l40 sig_type=std_logic lab=iin}
C {lab_pin.sym} 540 750 0 1 {name=l41 sig_type=std_logic lab=n4}
C {lab_pin.sym} 540 720 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=MB4
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 830 0 1 {name=l43 sig_type=std_logic lab=n4}
C {lab_pin.sym} 500 860 0 0 {name=l44 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 540 890 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 860 0 1 {name=l46 sig_type=std_logic lab=vss}
T {outputs 5 to 8} 1000 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -120 0 0 {name=MC5
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -150 0 1 {name=l47 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 1020 -120 0 0 {name=l48 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1060 -90 0 1 {name=l49 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1060 -120 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 20 0 0 {name=MB5
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -10 0 1 {name=l51 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1020 20 0 0 {name=l52 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 1060 50 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 20 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MC6
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 130 0 1 {name=l55 sig_type=std_logic lab=ib6}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1060 190 0 1 {name=l57 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1060 160 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MB6
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 270 0 1 {name=l59 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1020 300 0 0 {name=l60 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 1060 330 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MC7
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 410 0 1 {name=l63 sig_type=std_logic lab=ib7}
C {lab_pin.sym} 1020 440 0 0 {name=l64 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1060 470 0 1 {name=l65 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1060 440 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 580 0 0 {name=MB7
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 550 0 1 {name=l67 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1020 580 0 0 {name=l68 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 1060 610 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 580 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=MC8
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 690 0 1 {name=l71 sig_type=std_logic lab=ib8}
C {lab_pin.sym} 1020 720 0 0 {name=l72 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1060 750 0 1 {name=l73 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1060 720 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=MB8
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 830 0 1 {name=l75 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1020 860 0 0 {name=l76 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 1060 890 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 860 0 1 {name=l78 sig_type=std_logic lab=vss}
T {vdd has no device here: the sinks need none} -400 160 0 0 0.2 0.2 {}
