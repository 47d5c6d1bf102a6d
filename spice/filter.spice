* Cretau filter: three biquads, Q ascending, output crossed for a gain of +1

.subckt filter inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6 band
+ q1c1_0 q1c1_1 q1c1_2 q1c1_3 q1c1_4 q1c1_5 q1c1_6 q1c2_0 q1c2_1 q1c2_2 q1c2_3 q1c2_4
+ q1c2_5 q1c2_6 q1cz_0 q1cz_1 q1cz_2 q1cz_3 q1cz_4 q1cz_5 q1cz_6 q1ld_0 q1ld_1 q1ld_2
+ q1ld_3 q1ld_4
+ q2c1_0 q2c1_1 q2c1_2 q2c1_3 q2c1_4 q2c1_5 q2c1_6 q2c2_0 q2c2_1 q2c2_2 q2c2_3 q2c2_4
+ q2c2_5 q2c2_6 q2cz_0 q2cz_1 q2cz_2 q2cz_3 q2cz_4 q2cz_5 q2cz_6 q2ld_0 q2ld_1 q2ld_2
+ q2ld_3 q2ld_4
+ q3c1_0 q3c1_1 q3c1_2 q3c1_3 q3c1_4 q3c1_5 q3c1_6 q3c2_0 q3c2_1 q3c2_2 q3c2_3 q3c2_4
+ q3c2_5 q3c2_6 q3cz_0 q3cz_1 q3cz_2 q3cz_3 q3cz_4 q3cz_5 q3cz_6 q3ld_0 q3ld_1 q3ld_2
+ q3ld_3 q3ld_4
+ vdd vss
xq1 inp inn m1p m1n vcm ib1 ib2 band
+ q1c1_0 q1c1_1 q1c1_2 q1c1_3 q1c1_4 q1c1_5 q1c1_6 q1c2_0 q1c2_1 q1c2_2 q1c2_3 q1c2_4
+ q1c2_5 q1c2_6 q1cz_0 q1cz_1 q1cz_2 q1cz_3 q1cz_4 q1cz_5 q1cz_6 q1ld_0 q1ld_1 q1ld_2
+ q1ld_3 q1ld_4
+ vdd vss biquad1
xq2 m1p m1n m2p m2n vcm ib3 ib4 band
+ q2c1_0 q2c1_1 q2c1_2 q2c1_3 q2c1_4 q2c1_5 q2c1_6 q2c2_0 q2c2_1 q2c2_2 q2c2_3 q2c2_4
+ q2c2_5 q2c2_6 q2cz_0 q2cz_1 q2cz_2 q2cz_3 q2cz_4 q2cz_5 q2cz_6 q2ld_0 q2ld_1 q2ld_2
+ q2ld_3 q2ld_4
+ vdd vss biquad2
xq3 m2p m2n outn outp vcm ib5 ib6 band
+ q3c1_0 q3c1_1 q3c1_2 q3c1_3 q3c1_4 q3c1_5 q3c1_6 q3c2_0 q3c2_1 q3c2_2 q3c2_3 q3c2_4
+ q3c2_5 q3c2_6 q3cz_0 q3cz_1 q3cz_2 q3cz_3 q3cz_4 q3cz_5 q3cz_6 q3ld_0 q3ld_1 q3ld_2
+ q3ld_3 q3ld_4
+ vdd vss biquad3

* wire load estimates: vcm runs to all six CMFB inputs, the others join two biquads
cw_vcm vcm vss 50f
cw_m1p m1p vss 20f
cw_m1n m1n vss 20f
cw_m2p m2p vss 20f
cw_m2n m2n vss 20f
.ends filter
