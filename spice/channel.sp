.subckt channel in out vmid iref clk rst_n done code4 code3 code2 code1 code0
+ clk_l rst_l cmp_l done_l hold_l compare_l strobe_l rep_reset_l chop_l c4_l c3_l c2_l c1_l c0_l vdd vss

* pins into the logic
xbuffer_clk clk_l clk vdd vss sg13g2_buf_1
xbuffer_rst rst_l rst_n vdd vss sg13g2_buf_1
xbuffer_cmp cmp_l cmp vdd vss sg13g2_buf_1

* logic out to the blocks and pins
xbuffer_done done done_l vdd vss sg13g2_buf_1
xbuffer_hold hold hold_l vdd vss sg13g2_buf_1
* buf_2 for the comparator's clock inverter and its wire
xbuffer_compare compare compare_l vdd vss sg13g2_buf_2
xbuffer_strobe strobe strobe_l vdd vss sg13g2_buf_1
xbuffer_reset rep_reset rep_reset_l vdd vss sg13g2_buf_1
xbuffer_chop chop chop_l vdd vss sg13g2_buf_1
xbuffer_code4 code4 c4_l vdd vss sg13g2_buf_1
xbuffer_code3 code3 c3_l vdd vss sg13g2_buf_1
xbuffer_code2 code2 c2_l vdd vss sg13g2_buf_1
xbuffer_code1 code1 c1_l vdd vss sg13g2_buf_1
xbuffer_code0 code0 c0_l vdd vss sg13g2_buf_1

* signal path
xcsa in csa_out pz hold ib_csa vdd vss csa
xcore csa_out pz out vmid itail v_hi v_lo v_int ib_buf rep_reset chop strobe plate_b vdd vss core

* tuning and calibration
xbias iref ib_csa ib_dac ib_buf vdd vss bias
xdac ib_dac itail code4 code3 code2 code1 code0 vdd vss dac
xdivider v_hi v_lo v_int v_thl vdd vss divider
xcomparator plate_b v_thl compare cmp vdd vss comparator

* wire estimates, 0.2 fF/um
cwire_csa_out csa_out vss 20f
cwire_itail itail vss 30f
cwire_ib_csa ib_csa vss 40f
cwire_ib_dac ib_dac vss 20f
cwire_ib_buf ib_buf vss 30f
cwire_v_thl v_thl vss 30f
cwire_strobe strobe vss 20f
cwire_compare compare vss 20f
cwire_code4 code4 vss 10f
cwire_code3 code3 vss 10f
cwire_code2 code2 vss 10f
cwire_code1 code1 vss 10f
cwire_code0 code0 vss 10f
.ends
