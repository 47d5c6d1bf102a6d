v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vref dir=in}
B 5 77.5 7.5 82.5 12.5 {name=vth dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vcm dir=out}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 -80 10 -60 10 {}
T {vref} -55 4 0 0 0.16 0.16 {}
L 4 60 10 80 10 {}
T {vth} 55 4 0 1 0.16 0.16 {}
L 4 60 30 80 30 {}
T {vcm} 55 24 0 1 0.16 0.16 {}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.16 0.16 {}
T {@symname} -55 -30 0 0 0.2 0.2 {}
T {@name} -55 75 0 0 0.2 0.2 {}
