v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cu/2, 4.0 x 4.0 um} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=4.0e-6
l=4.0e-6
m=1
spiceprefix=X
}
C {iopin.sym} -120 -60 0 0 {name=p1 lab=top}
C {iopin.sym} -120 -30 0 0 {name=p2 lab=bot}
C {iopin.sym} -120 0 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=bot}
C {capa.sym} 260 0 0 0 {name=C3
value=0.43f
m=1
}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=bot}
T {plate fringe, strapped row: make unitcap} 280 -10 0 0 0.2 0.2 {}
T {bottom plate, wire and the top plate's fringe to the substrate: lumped in the arrays} 100 60 0 0 0.2 0.2 {}
