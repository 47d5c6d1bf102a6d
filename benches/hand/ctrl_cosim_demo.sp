Cretau controller through d_cosim, one count of about 200 periods
* Run from build/work/ctrl after make rtl

* Stimulus, 32 MHz with 1 ns edges, 1.2 V logic
vclk clk 0 pulse(0 1.2 0 1n 1n 14.625n 31.25n)
vrst rst_n 0 pwl(0 0 200n 0 201n 1.2)
vband band 0 0

* cal_rst falls at clock edge 392 (12.25 us), cmp rises 200.4 periods later
vcmp cmp 0 pulse(0 1.2 18512n 1n 1n 20u 40u)

* Controller in Icarus, bit order as in rtl/cretau_ctrl_cosim.sv
ain [clk rst_n cmp band] [d_clk d_rst_n d_cmp d_band] to_logic
actrl [d_clk d_rst_n d_cmp d_band] [
+ d_cal_en d_cal_rst d_cal_done d_cal_fail d_count8 d_count7 d_count6 d_count5
+ d_count4 d_count3 d_count2 d_count1 d_count0 d_c1_1_6 d_c1_1_5 d_c1_1_4
+ d_c1_1_3 d_c1_1_2 d_c1_1_1 d_c1_1_0 d_c1_2_6 d_c1_2_5 d_c1_2_4 d_c1_2_3
+ d_c1_2_2 d_c1_2_1 d_c1_2_0 d_c1_3_6 d_c1_3_5 d_c1_3_4 d_c1_3_3 d_c1_3_2
+ d_c1_3_1 d_c1_3_0 d_c2_1_6 d_c2_1_5 d_c2_1_4 d_c2_1_3 d_c2_1_2 d_c2_1_1
+ d_c2_1_0 d_c2_2_6 d_c2_2_5 d_c2_2_4 d_c2_2_3 d_c2_2_2 d_c2_2_1 d_c2_2_0
+ d_c2_3_6 d_c2_3_5 d_c2_3_4 d_c2_3_3 d_c2_3_2 d_c2_3_1 d_c2_3_0 d_cz_1_6
+ d_cz_1_5 d_cz_1_4 d_cz_1_3 d_cz_1_2 d_cz_1_1 d_cz_1_0 d_cz_2_6 d_cz_2_5
+ d_cz_2_4 d_cz_2_3 d_cz_2_2 d_cz_2_1 d_cz_2_0 d_cz_3_6 d_cz_3_5 d_cz_3_4
+ d_cz_3_3 d_cz_3_2 d_cz_3_1 d_cz_3_0 d_lead_1_4 d_lead_1_3 d_lead_1_2 d_lead_1_1
+ d_lead_1_0 d_lead_2_4 d_lead_2_3 d_lead_2_2 d_lead_2_1 d_lead_2_0 d_lead_3_4 d_lead_3_3
+ d_lead_3_2 d_lead_3_1 d_lead_3_0
+ ] ctrl
aout [
+ d_cal_en d_cal_rst d_cal_done d_cal_fail d_count8 d_count7 d_count6 d_count5
+ d_count4 d_count3 d_count2 d_count1 d_count0 d_c1_1_6 d_c1_1_5 d_c1_1_4
+ d_c1_1_3 d_c1_1_2 d_c1_1_1 d_c1_1_0 d_c1_2_6 d_c1_2_5 d_c1_2_4 d_c1_2_3
+ d_c1_2_2 d_c1_2_1 d_c1_2_0 d_c1_3_6 d_c1_3_5 d_c1_3_4 d_c1_3_3 d_c1_3_2
+ d_c1_3_1 d_c1_3_0 d_c2_1_6 d_c2_1_5 d_c2_1_4 d_c2_1_3 d_c2_1_2 d_c2_1_1
+ d_c2_1_0 d_c2_2_6 d_c2_2_5 d_c2_2_4 d_c2_2_3 d_c2_2_2 d_c2_2_1 d_c2_2_0
+ d_c2_3_6 d_c2_3_5 d_c2_3_4 d_c2_3_3 d_c2_3_2 d_c2_3_1 d_c2_3_0 d_cz_1_6
+ d_cz_1_5 d_cz_1_4 d_cz_1_3 d_cz_1_2 d_cz_1_1 d_cz_1_0 d_cz_2_6 d_cz_2_5
+ d_cz_2_4 d_cz_2_3 d_cz_2_2 d_cz_2_1 d_cz_2_0 d_cz_3_6 d_cz_3_5 d_cz_3_4
+ d_cz_3_3 d_cz_3_2 d_cz_3_1 d_cz_3_0 d_lead_1_4 d_lead_1_3 d_lead_1_2 d_lead_1_1
+ d_lead_1_0 d_lead_2_4 d_lead_2_3 d_lead_2_2 d_lead_2_1 d_lead_2_0 d_lead_3_4 d_lead_3_3
+ d_lead_3_2 d_lead_3_1 d_lead_3_0
+ ] [
+ cal_en cal_rst cal_done cal_fail count8 count7 count6 count5
+ count4 count3 count2 count1 count0 c1_1_6 c1_1_5 c1_1_4
+ c1_1_3 c1_1_2 c1_1_1 c1_1_0 c1_2_6 c1_2_5 c1_2_4 c1_2_3
+ c1_2_2 c1_2_1 c1_2_0 c1_3_6 c1_3_5 c1_3_4 c1_3_3 c1_3_2
+ c1_3_1 c1_3_0 c2_1_6 c2_1_5 c2_1_4 c2_1_3 c2_1_2 c2_1_1
+ c2_1_0 c2_2_6 c2_2_5 c2_2_4 c2_2_3 c2_2_2 c2_2_1 c2_2_0
+ c2_3_6 c2_3_5 c2_3_4 c2_3_3 c2_3_2 c2_3_1 c2_3_0 cz_1_6
+ cz_1_5 cz_1_4 cz_1_3 cz_1_2 cz_1_1 cz_1_0 cz_2_6 cz_2_5
+ cz_2_4 cz_2_3 cz_2_2 cz_2_1 cz_2_0 cz_3_6 cz_3_5 cz_3_4
+ cz_3_3 cz_3_2 cz_3_1 cz_3_0 lead_1_4 lead_1_3 lead_1_2 lead_1_1
+ lead_1_0 lead_2_4 lead_2_3 lead_2_2 lead_2_1 lead_2_0 lead_3_4 lead_3_3
+ lead_3_2 lead_3_1 lead_3_0
+ ] to_analog

* One threshold at half supply, so that no edge passes through an unknown state
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+ t_rise=0.2n t_fall=0.2n)
.model ctrl d_cosim simulation="ivlng" sim_args=["../../rtl/cretau_ctrl_cosim.vvp"]

.control
set num_threads=1
save cal_en cal_rst cal_done cal_fail count8 count7 count6 count5 count4 count3 count2 count1 count0 c1_1_6 c1_1_5 c1_1_4 c1_1_3 c1_1_2 c1_1_1 c1_1_0 cz_1_6 cz_1_5 cz_1_4 cz_1_3 cz_1_2 cz_1_1 cz_1_0
tran 0.5n 26u
let last = length(time) - 1
* Bits at the last point; gt because a control line reads > as a redirect
let count = 256*(v(count8)[last] gt 0.6) + 128*(v(count7)[last] gt 0.6) + 64*(v(count6)[last] gt 0.6) + 32*(v(count5)[last] gt 0.6) + 16*(v(count4)[last] gt 0.6) + 8*(v(count3)[last] gt 0.6) + 4*(v(count2)[last] gt 0.6) + 2*(v(count1)[last] gt 0.6) + 1*(v(count0)[last] gt 0.6)
let done = v(cal_done)[last] gt 0.6
let fail = v(cal_fail)[last] gt 0.6
let c1_code_1 = 64*(v(c1_1_6)[last] gt 0.6) + 32*(v(c1_1_5)[last] gt 0.6) + 16*(v(c1_1_4)[last] gt 0.6) + 8*(v(c1_1_3)[last] gt 0.6) + 4*(v(c1_1_2)[last] gt 0.6) + 2*(v(c1_1_1)[last] gt 0.6) + 1*(v(c1_1_0)[last] gt 0.6)
let cz_code_1 = 64*(v(cz_1_6)[last] gt 0.6) + 32*(v(cz_1_5)[last] gt 0.6) + 16*(v(cz_1_4)[last] gt 0.6) + 8*(v(cz_1_3)[last] gt 0.6) + 4*(v(cz_1_2)[last] gt 0.6) + 2*(v(cz_1_1)[last] gt 0.6) + 1*(v(cz_1_0)[last] gt 0.6)
echo "count = $&count"
echo "cal_done = $&done"
echo "cal_fail = $&fail"
echo "c1_code_1 = $&c1_code_1"
echo "cz_code_1 = $&cz_code_1"
.endc
.end
