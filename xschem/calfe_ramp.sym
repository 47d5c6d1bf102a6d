v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 90 {}
B 5 -82.5 7.5 -77.5 12.5 {name=g dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=vref dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=nb dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=cal_rst dir=in}
B 5 77.5 7.5 82.5 12.5 {name=ramp dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 -80 10 -60 10 {}
T {g} -55 4 0 0 0.16 0.16 {}
L 4 -80 30 -60 30 {}
T {vref} -55 24 0 0 0.16 0.16 {}
L 4 -80 50 -60 50 {}
T {nb} -55 44 0 0 0.16 0.16 {}
L 4 -80 70 -60 70 {}
T {cal_rst} -55 64 0 0 0.16 0.16 {}
L 4 60 10 80 10 {}
T {ramp} 55 4 0 1 0.16 0.16 {}
L 4 60 30 80 30 {}
T {vdd} 55 24 0 1 0.16 0.16 {}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.16 0.16 {}
T {@symname} -55 -30 0 0 0.2 0.2 {}
T {@name} -55 95 0 0 0.2 0.2 {}
