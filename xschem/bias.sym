v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=iin dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ib1 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ib2 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ib3 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ib4 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ib5 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=ib6 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=ib7 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=ib8 dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 4 -60 -120 60 120 {}
L 4 -80 -80 -60 -80 {}
T {iin} -55 -87 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {ib1} -55 -67 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {ib2} -55 -47 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {ib3} -55 -27 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {ib4} -55 -7 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {ib5} -55 13 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {ib6} -55 33 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {ib7} -55 53 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {ib8} -55 73 0 0 0.2 0.2 {}
L 4 0 -140 0 -120 {}
T {vdd} 5 -118 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {vss} 5 104 0 0 0.2 0.2 {}
T {@symname} -55 125 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
