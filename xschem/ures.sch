v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {unit rppd, 1.0 x 3.6 um: 995 ohm at tt} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1.0e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {capa.sym} 80 0 0 0 {name=C1
value=0.5f
m=1
}
T {wire load estimate} 100 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 80 30 0 0 {name=l2 lab=vss}
C {iopin.sym} -120 -60 0 0 {name=p1 lab=p}
C {iopin.sym} -120 -30 0 0 {name=p2 lab=m}
C {iopin.sym} -120 0 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=m}
