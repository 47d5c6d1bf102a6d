* Cretau: filter, calibration front end and bias, with the controller's signals as ports

.subckt cretau inp inn outp outn vref ibias band cal_en cal_rst cmp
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
* the spare output ib8 is tied off at its own rail, so it carries no current
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vss vdd vss bias
* the V-to-I loop closes here, between the front end's feedback node and its amplifier's input
xcal vref ib7 cal_en cal_rst cmp vcm vfb vfb vdd vss calfe
xfilter inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6 band
+ q1c1_0 q1c1_1 q1c1_2 q1c1_3 q1c1_4 q1c1_5 q1c1_6 q1c2_0 q1c2_1 q1c2_2 q1c2_3 q1c2_4
+ q1c2_5 q1c2_6 q1cz_0 q1cz_1 q1cz_2 q1cz_3 q1cz_4 q1cz_5 q1cz_6 q1ld_0 q1ld_1 q1ld_2
+ q1ld_3 q1ld_4
+ q2c1_0 q2c1_1 q2c1_2 q2c1_3 q2c1_4 q2c1_5 q2c1_6 q2c2_0 q2c2_1 q2c2_2 q2c2_3 q2c2_4
+ q2c2_5 q2c2_6 q2cz_0 q2cz_1 q2cz_2 q2cz_3 q2cz_4 q2cz_5 q2cz_6 q2ld_0 q2ld_1 q2ld_2
+ q2ld_3 q2ld_4
+ q3c1_0 q3c1_1 q3c1_2 q3c1_3 q3c1_4 q3c1_5 q3c1_6 q3c2_0 q3c2_1 q3c2_2 q3c2_3 q3c2_4
+ q3c2_5 q3c2_6 q3cz_0 q3cz_1 q3cz_2 q3cz_3 q3cz_4 q3cz_5 q3cz_6 q3ld_0 q3ld_1 q3ld_2
+ q3ld_3 q3ld_4
+ vdd vss filter

* wire load estimates of the bias lines
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
cw_ib4 ib4 vss 20f
cw_ib5 ib5 vss 20f
cw_ib6 ib6 vss 20f
cw_ib7 ib7 vss 30f
.ends cretau
