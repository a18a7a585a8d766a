* cal_sar under Icarus through d_cosim; every bridge meets a kit buffer inside the channel
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)
.model cal_sar d_cosim simulation="ivlng" sim_args=["cal_sar.vvp"] delay=0

abridge_in [clk_l rst_l cmp_l] [clk_d rst_d cmp_d] logic_in
alogic [clk_d rst_d cmp_d] [done_d hold_d compare_d strobe_d reset_d chop_d c4_d c3_d c2_d c1_d c0_d] cal_sar
abridge_out [done_d hold_d compare_d strobe_d reset_d chop_d c4_d c3_d c2_d c1_d c0_d]
+ [done_l hold_l compare_l strobe_l rep_reset_l chop_l c4_l c3_l c2_l c1_l c0_l] logic_out
