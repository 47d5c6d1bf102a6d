* controller in Icarus through d_cosim, bit order as in rtl/cretau_ctrl_cosim.sv
aclk [clk] [d_clk] ctrl_clk_bridge
ain [rst_n cmp band] [d_rst_n d_cmp d_band] ctrl_in_bridge
actrl [d_clk d_rst_n d_cmp d_band] [
+ d_cal_en d_cal_rst d_cal_done d_cal_fail d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_q1c1_6 d_q1c1_5 d_q1c1_4 d_q1c1_3 d_q1c1_2 d_q1c1_1
+ d_q1c1_0 d_q2c1_6 d_q2c1_5 d_q2c1_4 d_q2c1_3 d_q2c1_2 d_q2c1_1 d_q2c1_0 d_q3c1_6 d_q3c1_5
+ d_q3c1_4 d_q3c1_3 d_q3c1_2 d_q3c1_1 d_q3c1_0 d_q1c2_6 d_q1c2_5 d_q1c2_4 d_q1c2_3 d_q1c2_2
+ d_q1c2_1 d_q1c2_0 d_q2c2_6 d_q2c2_5 d_q2c2_4 d_q2c2_3 d_q2c2_2 d_q2c2_1 d_q2c2_0 d_q3c2_6
+ d_q3c2_5 d_q3c2_4 d_q3c2_3 d_q3c2_2 d_q3c2_1 d_q3c2_0 d_q1cz_6 d_q1cz_5 d_q1cz_4 d_q1cz_3
+ d_q1cz_2 d_q1cz_1 d_q1cz_0 d_q2cz_6 d_q2cz_5 d_q2cz_4 d_q2cz_3 d_q2cz_2 d_q2cz_1 d_q2cz_0
+ d_q3cz_6 d_q3cz_5 d_q3cz_4 d_q3cz_3 d_q3cz_2 d_q3cz_1 d_q3cz_0 d_q1ld_4 d_q1ld_3 d_q1ld_2
+ d_q1ld_1 d_q1ld_0 d_q2ld_4 d_q2ld_3 d_q2ld_2 d_q2ld_1 d_q2ld_0 d_q3ld_4 d_q3ld_3 d_q3ld_2
+ d_q3ld_1 d_q3ld_0
+ ] ctrl
aout [
+ d_cal_en d_cal_rst d_cal_done d_cal_fail d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_q1c1_6 d_q1c1_5 d_q1c1_4 d_q1c1_3 d_q1c1_2 d_q1c1_1
+ d_q1c1_0 d_q2c1_6 d_q2c1_5 d_q2c1_4 d_q2c1_3 d_q2c1_2 d_q2c1_1 d_q2c1_0 d_q3c1_6 d_q3c1_5
+ d_q3c1_4 d_q3c1_3 d_q3c1_2 d_q3c1_1 d_q3c1_0 d_q1c2_6 d_q1c2_5 d_q1c2_4 d_q1c2_3 d_q1c2_2
+ d_q1c2_1 d_q1c2_0 d_q2c2_6 d_q2c2_5 d_q2c2_4 d_q2c2_3 d_q2c2_2 d_q2c2_1 d_q2c2_0 d_q3c2_6
+ d_q3c2_5 d_q3c2_4 d_q3c2_3 d_q3c2_2 d_q3c2_1 d_q3c2_0 d_q1cz_6 d_q1cz_5 d_q1cz_4 d_q1cz_3
+ d_q1cz_2 d_q1cz_1 d_q1cz_0 d_q2cz_6 d_q2cz_5 d_q2cz_4 d_q2cz_3 d_q2cz_2 d_q2cz_1 d_q2cz_0
+ d_q3cz_6 d_q3cz_5 d_q3cz_4 d_q3cz_3 d_q3cz_2 d_q3cz_1 d_q3cz_0 d_q1ld_4 d_q1ld_3 d_q1ld_2
+ d_q1ld_1 d_q1ld_0 d_q2ld_4 d_q2ld_3 d_q2ld_2 d_q2ld_1 d_q2ld_0 d_q3ld_4 d_q3ld_3 d_q3ld_2
+ d_q3ld_1 d_q3ld_0
+ ] [
+ cal_en_logic cal_rst_logic cal_done cal_fail count8 count7 count6 count5 count4 count3 count2 count1
+ count0 q1c1_6 q1c1_5 q1c1_4 q1c1_3 q1c1_2 q1c1_1 q1c1_0 q2c1_6 q2c1_5 q2c1_4 q2c1_3
+ q2c1_2 q2c1_1 q2c1_0 q3c1_6 q3c1_5 q3c1_4 q3c1_3 q3c1_2 q3c1_1 q3c1_0 q1c2_6 q1c2_5
+ q1c2_4 q1c2_3 q1c2_2 q1c2_1 q1c2_0 q2c2_6 q2c2_5 q2c2_4 q2c2_3 q2c2_2 q2c2_1 q2c2_0
+ q3c2_6 q3c2_5 q3c2_4 q3c2_3 q3c2_2 q3c2_1 q3c2_0 q1cz_6 q1cz_5 q1cz_4 q1cz_3 q1cz_2
+ q1cz_1 q1cz_0 q2cz_6 q2cz_5 q2cz_4 q2cz_3 q2cz_2 q2cz_1 q2cz_0 q3cz_6 q3cz_5 q3cz_4
+ q3cz_3 q3cz_2 q3cz_1 q3cz_0 q1ld_4 q1ld_3 q1ld_2 q1ld_1 q1ld_0 q2ld_4 q2ld_3 q2ld_2
+ q2ld_1 q2ld_0 q3ld_4 q3ld_3 q3ld_2 q3ld_1 q3ld_0
+ ] ctrl_out_bridge

* the front end's two controls through kit buffers on the rippled supply, and cmp into a
* kit flip-flop's D input, as the controller's synchroniser loads it; its clock is held low
* (master transparent) because clocking it at 32 MHz took the count from 4 to 13 minutes
xbuf_en cal_en cal_en_logic vdd 0 sg13g2_buf_1
xbuf_rst cal_rst cal_rst_logic vdd 0 sg13g2_buf_1
xcmp_load cmp_q cmp_qn 0 cmp vdd vdd 0 sg13g2_dfrbp_1

* one threshold at half supply, edges set: the defaults are 1 ns
.model ctrl_in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
* the clock, a triangle between 0 and vdd: 1 at its peak, 0 at its trough, unknown between,
* which the controller's wrapper holds through; ngspice restarts its time step at every
* corner of a source, and a pulse clock's four corners a period made the count 1.9 times as long
.model ctrl_clk_bridge adc_bridge(in_low={0.001*vdd} in_high={0.999*vdd} rise_delay=0.1n fall_delay=0.1n)
.model ctrl_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.5n t_fall=0.5n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cretau_ctrl_cosim.vvp"]
