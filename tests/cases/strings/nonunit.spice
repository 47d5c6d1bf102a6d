* the second unit of q is two units long
.subckt other a b vss
X0 a b vss rppd l=3.6u w=1u
.ends other
.subckt blk a b c x Y vss
X0 a n1 vss rppd l=3.6u w=1u
X10 vss vss vss rppd l=3.6u w=1u
X2 n2 n3 vss rppd l=3.6u w=1u
X1 n2 n1 vss rppd l=3.6u
+ w=1u
X7 c m2 vss rppd l=3.6u w=1u
X3 n4 n3 vss rppd
+ l=3.6u w=1u
X13 n2 a c vss sg13_lv_nmos w=1u l=1u
X11 vss
+ vss vss rppd l=3.6u w=1u
X4 n4 b vss rppd l=3.6u w=1u
X5 b m1 vss rppd l=3.6u w=1u
C0 n1 vss 1f
X6 m1 m2 vss rppd l=7.2u w=1u
X8 x k1 vss rppd l=3.6e-6 w=1e-6
X9 k1 Y vss rppd l=3.6u w=1u
X12 vss vss vss rppd l=3.6u w=1u
.ends blk
