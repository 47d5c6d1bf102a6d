* ten units, 14 fF between the plates, 5.2 fF from the top plate to the substrate

.subckt row
X0 top bot cap_cmim l=5.7u w=5.7u
X1 top bot cap_cmim l=5.7u w=5.7u
X2 top bot cap_cmim l=5.7u w=5.7u
X3 top bot cap_cmim l=5.7u w=5.7u
X4 top bot cap_cmim l=5.7u w=5.7u
X5 top bot cap_cmim l=5.7u w=5.7u
X6 top bot cap_cmim l=5.7u w=5.7u
X7 top bot cap_cmim l=5.7u w=5.7u
X8 top bot cap_cmim l=5.7u w=5.7u
X9 top bot cap_cmim l=5.7u w=5.7u
C0 bot top 14f
C1 top sub 0.0052p $ **FLOATING
C2 bot sub 7.7f $ **FLOATING
.ends
