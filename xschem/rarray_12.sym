v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -60 40 60 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=a dir=inout}
L 4 -60 -50 -40 -50 {}
T {a} -35 -55 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vg dir=inout}
L 4 -60 -30 -40 -30 {}
T {vg} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=sel4 dir=inout}
L 4 -60 -10 -40 -10 {}
T {sel4} -35 -15 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=sel1 dir=inout}
L 4 -60 10 -40 10 {}
T {sel1} -35 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -40 30 {}
T {vss} -35 25 0 0 0.15 0.15 {}
T {@symname} -35 50 0 0 0.2 0.2 {}
T {@name} -35 65 0 0 0.2 0.2 {}
