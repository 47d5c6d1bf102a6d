* a hierarchical netlist: blk is made of a subcircuit of the same file
.subckt unit p m vss
XR1 p m vss rppd w=1.0e-6 l=3.6e-6 m=1 b=0
.ends
.subckt blk a b vss
x1 a n1 vss unit
x2 n1 b vss unit
.ends
