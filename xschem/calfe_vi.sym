v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 170 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vref dir=in}
B 5 77.5 7.5 82.5 12.5 {name=ib dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=cal_en dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=fb dir=in}
B 5 77.5 27.5 82.5 32.5 {name=vfb dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=g dir=out}
B 5 77.5 67.5 82.5 72.5 {name=pb dir=out}
B 5 77.5 87.5 82.5 92.5 {name=nb dir=out}
B 5 77.5 107.5 82.5 112.5 {name=en_b dir=out}
B 5 77.5 127.5 82.5 132.5 {name=vdd dir=inout}
B 5 77.5 147.5 82.5 152.5 {name=vss dir=inout}
L 4 -80 10 -60 10 {}
T {vref} -55 4 0 0 0.16 0.16 {}
L 4 60 10 80 10 {}
T {ib} 55 4 0 1 0.16 0.16 {}
L 4 -80 30 -60 30 {}
T {cal_en} -55 24 0 0 0.16 0.16 {}
L 4 -80 50 -60 50 {}
T {fb} -55 44 0 0 0.16 0.16 {}
L 4 60 30 80 30 {}
T {vfb} 55 24 0 1 0.16 0.16 {}
L 4 60 50 80 50 {}
T {g} 55 44 0 1 0.16 0.16 {}
L 4 60 70 80 70 {}
T {pb} 55 64 0 1 0.16 0.16 {}
L 4 60 90 80 90 {}
T {nb} 55 84 0 1 0.16 0.16 {}
L 4 60 110 80 110 {}
T {en_b} 55 104 0 1 0.16 0.16 {}
L 4 60 130 80 130 {}
T {vdd} 55 124 0 1 0.16 0.16 {}
L 4 60 150 80 150 {}
T {vss} 55 144 0 1 0.16 0.16 {}
T {@symname} -55 -30 0 0 0.2 0.2 {}
T {@name} -55 175 0 0 0.2 0.2 {}
