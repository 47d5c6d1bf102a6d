v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
B 4 -5 -15 5 15 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=vss dir=inout}
L 4 -20 0 -5 0 {}
T {@name} 10 -10 0 0 0.2 0.2 {}
