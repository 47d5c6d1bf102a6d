v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=top dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=bot dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=vss dir=inout}
L 4 -20 0 -12 0 {}
T {@name} 12 -10 0 0 0.2 0.2 {}
