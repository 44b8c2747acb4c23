* rtl_cosim: quadclk_ctl in d_cosim from a preset, port order probe
* Run in a folder holding loop_cosim.vvp and preset.txt.

* clk_div8 at 800 MHz, reset released at 3 ns
vclk clk_div8 0 pulse(0 0.7 0 15p 15p 610p 1250p)
vrst rst_n 0 pwl(0 0 3n 0 3.015n 0.7)
vdcc dcc_dec 0 0.7

aadc [clk_div8 rst_n dcc_dec] [d_clk_div8 d_rst_n d_dcc_dec] adc1
.model adc1 adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* QEC decision 1 in the direct state and 0 exchanged: every pair steps the code down
aqdec d_chop d_qec_dec inv1
.model inv1 d_inverter rise_delay=1p fall_delay=1p

actl [d_clk_div8 d_rst_n d_dcc_dec d_qec_dec] [d_cmp_clk d_chop d_dcc_az d_qec_az d_dcc_trim6
+ d_dcc_trim5 d_dcc_trim4 d_dcc_trim3 d_dcc_trim2 d_dcc_trim1 d_dcc_trim0 d_qec_trim6 d_qec_trim5
+ d_qec_trim4 d_qec_trim3 d_qec_trim2 d_qec_trim1 d_qec_trim0 d_dcc_rise_b5 d_dcc_rise_b4
+ d_dcc_rise_b3 d_dcc_rise_b2 d_dcc_rise_b1 d_dcc_rise_b0 d_dcc_fall_b5 d_dcc_fall_b4 d_dcc_fall_b3
+ d_dcc_fall_b2 d_dcc_fall_b1 d_dcc_fall_b0 d_qec_i_b5 d_qec_i_b4 d_qec_i_b3 d_qec_i_b2 d_qec_i_b1
+ d_qec_i_b0 d_qec_q_b5 d_qec_q_b4 d_qec_q_b3 d_qec_q_b2 d_qec_q_b1 d_qec_q_b0 d_load d_locked d_lol
+ d_cal_fail d_ctl_clk d_settled] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=1p

adac [d_cmp_clk d_chop d_dcc_az d_qec_az d_dcc_trim6 d_dcc_trim5 d_dcc_trim4 d_dcc_trim3
+ d_dcc_trim2 d_dcc_trim1 d_dcc_trim0 d_qec_trim6 d_qec_trim5 d_qec_trim4 d_qec_trim3 d_qec_trim2
+ d_qec_trim1 d_qec_trim0 d_dcc_rise_b5 d_dcc_rise_b4 d_dcc_rise_b3 d_dcc_rise_b2 d_dcc_rise_b1
+ d_dcc_rise_b0 d_dcc_fall_b5 d_dcc_fall_b4 d_dcc_fall_b3 d_dcc_fall_b2 d_dcc_fall_b1 d_dcc_fall_b0
+ d_qec_i_b5 d_qec_i_b4 d_qec_i_b3 d_qec_i_b2 d_qec_i_b1 d_qec_i_b0 d_qec_q_b5 d_qec_q_b4 d_qec_q_b3
+ d_qec_q_b2 d_qec_q_b1 d_qec_q_b0 d_load d_locked d_lol d_cal_fail d_ctl_clk d_settled] [a_cmp_clk a_chop a_dcc_az
+ a_qec_az a_dcc_trim6 a_dcc_trim5 a_dcc_trim4 a_dcc_trim3 a_dcc_trim2 a_dcc_trim1 a_dcc_trim0
+ a_qec_trim6 a_qec_trim5 a_qec_trim4 a_qec_trim3 a_qec_trim2 a_qec_trim1 a_qec_trim0 a_dcc_rise_b5
+ a_dcc_rise_b4 a_dcc_rise_b3 a_dcc_rise_b2 a_dcc_rise_b1 a_dcc_rise_b0 a_dcc_fall_b5 a_dcc_fall_b4
+ a_dcc_fall_b3 a_dcc_fall_b2 a_dcc_fall_b1 a_dcc_fall_b0 a_qec_i_b5 a_qec_i_b4 a_qec_i_b3
+ a_qec_i_b2 a_qec_i_b1 a_qec_i_b0 a_qec_q_b5 a_qec_q_b4 a_qec_q_b3 a_qec_q_b2 a_qec_q_b1 a_qec_q_b0
+ a_load a_locked a_lol a_cal_fail a_ctl_clk a_settled] dac1
.model dac1 dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
r_cmp_clk a_cmp_clk 0 10k
r_chop a_chop 0 10k
r_dcc_az a_dcc_az 0 10k
r_qec_az a_qec_az 0 10k
r_dcc_trim6 a_dcc_trim6 0 10k
r_dcc_trim5 a_dcc_trim5 0 10k
r_dcc_trim4 a_dcc_trim4 0 10k
r_dcc_trim3 a_dcc_trim3 0 10k
r_dcc_trim2 a_dcc_trim2 0 10k
r_dcc_trim1 a_dcc_trim1 0 10k
r_dcc_trim0 a_dcc_trim0 0 10k
r_qec_trim6 a_qec_trim6 0 10k
r_qec_trim5 a_qec_trim5 0 10k
r_qec_trim4 a_qec_trim4 0 10k
r_qec_trim3 a_qec_trim3 0 10k
r_qec_trim2 a_qec_trim2 0 10k
r_qec_trim1 a_qec_trim1 0 10k
r_qec_trim0 a_qec_trim0 0 10k
r_dcc_rise_b5 a_dcc_rise_b5 0 10k
r_dcc_rise_b4 a_dcc_rise_b4 0 10k
r_dcc_rise_b3 a_dcc_rise_b3 0 10k
r_dcc_rise_b2 a_dcc_rise_b2 0 10k
r_dcc_rise_b1 a_dcc_rise_b1 0 10k
r_dcc_rise_b0 a_dcc_rise_b0 0 10k
r_dcc_fall_b5 a_dcc_fall_b5 0 10k
r_dcc_fall_b4 a_dcc_fall_b4 0 10k
r_dcc_fall_b3 a_dcc_fall_b3 0 10k
r_dcc_fall_b2 a_dcc_fall_b2 0 10k
r_dcc_fall_b1 a_dcc_fall_b1 0 10k
r_dcc_fall_b0 a_dcc_fall_b0 0 10k
r_qec_i_b5 a_qec_i_b5 0 10k
r_qec_i_b4 a_qec_i_b4 0 10k
r_qec_i_b3 a_qec_i_b3 0 10k
r_qec_i_b2 a_qec_i_b2 0 10k
r_qec_i_b1 a_qec_i_b1 0 10k
r_qec_i_b0 a_qec_i_b0 0 10k
r_qec_q_b5 a_qec_q_b5 0 10k
r_qec_q_b4 a_qec_q_b4 0 10k
r_qec_q_b3 a_qec_q_b3 0 10k
r_qec_q_b2 a_qec_q_b2 0 10k
r_qec_q_b1 a_qec_q_b1 0 10k
r_qec_q_b0 a_qec_q_b0 0 10k
r_load a_load 0 10k
r_locked a_locked 0 10k
r_lol a_lol 0 10k
r_cal_fail a_cal_fail 0 10k
r_ctl_clk a_ctl_clk 0 10k
r_settled a_settled 0 10k

.control
tran 10p 400n
wrdata outputs.txt v(a_cmp_clk) v(a_chop) v(a_dcc_az) v(a_qec_az) v(a_dcc_trim6) v(a_dcc_trim5)
+ v(a_dcc_trim4) v(a_dcc_trim3) v(a_dcc_trim2) v(a_dcc_trim1) v(a_dcc_trim0) v(a_qec_trim6)
+ v(a_qec_trim5) v(a_qec_trim4) v(a_qec_trim3) v(a_qec_trim2) v(a_qec_trim1) v(a_qec_trim0)
+ v(a_dcc_rise_b5) v(a_dcc_rise_b4) v(a_dcc_rise_b3) v(a_dcc_rise_b2) v(a_dcc_rise_b1)
+ v(a_dcc_rise_b0) v(a_dcc_fall_b5) v(a_dcc_fall_b4) v(a_dcc_fall_b3) v(a_dcc_fall_b2)
+ v(a_dcc_fall_b1) v(a_dcc_fall_b0) v(a_qec_i_b5) v(a_qec_i_b4) v(a_qec_i_b3) v(a_qec_i_b2)
+ v(a_qec_i_b1) v(a_qec_i_b0) v(a_qec_q_b5) v(a_qec_q_b4) v(a_qec_q_b3) v(a_qec_q_b2) v(a_qec_q_b1)
+ v(a_qec_q_b0) v(a_load) v(a_locked) v(a_lol) v(a_cal_fail) v(a_ctl_clk) v(a_settled)
.endc
.end
