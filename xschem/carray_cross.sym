v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -140 40 140 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=top dir=inout}
L 4 -60 -130 -40 -130 {}
T {top} -35 -135 0 0 0.15 0.15 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=vg dir=inout}
L 4 -60 -110 -40 -110 {}
T {vg} -35 -115 0 0 0.15 0.15 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=b0 dir=inout}
L 4 -60 -90 -40 -90 {}
T {b0} -35 -95 0 0 0.15 0.15 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=b1 dir=inout}
L 4 -60 -70 -40 -70 {}
T {b1} -35 -75 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=b2 dir=inout}
L 4 -60 -50 -40 -50 {}
T {b2} -35 -55 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=b3 dir=inout}
L 4 -60 -30 -40 -30 {}
T {b3} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=b4 dir=inout}
L 4 -60 -10 -40 -10 {}
T {b4} -35 -15 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=bn0 dir=inout}
L 4 -60 10 -40 10 {}
T {bn0} -35 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=bn1 dir=inout}
L 4 -60 30 -40 30 {}
T {bn1} -35 25 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=bn2 dir=inout}
L 4 -60 50 -40 50 {}
T {bn2} -35 45 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=bn3 dir=inout}
L 4 -60 70 -40 70 {}
T {bn3} -35 65 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=bn4 dir=inout}
L 4 -60 90 -40 90 {}
T {bn4} -35 85 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=vss dir=inout}
L 4 -60 110 -40 110 {}
T {vss} -35 105 0 0 0.15 0.15 {}
T {@symname} -35 130 0 0 0.2 0.2 {}
T {@name} -35 145 0 0 0.2 0.2 {}
