v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=outp dir=out}
B 5 77.5 7.5 82.5 12.5 {name=outn dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=vcm dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ib dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 4 -60 -70 60 70 {}
L 4 -80 -30 -60 -30 {}
T {inp} -55 -37 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {inn} -55 -17 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {outp} 55 -17 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {outn} 55 3 0 1 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {vcm} -55 3 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {ib} -55 23 0 0 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {vdd} 5 -68 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {vss} 5 54 0 0 0.2 0.2 {}
T {@symname} -55 75 0 0 0.25 0.25 {}
T {@name} 60 -90 0 0 0.2 0.2 {}
