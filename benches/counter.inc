* written by benches/counter_netlist.py
* the pixel's 16-bit ripple counter of kit scan flops with set and reset, counting hits at count
* load_b low loads 0x7ffe, so the second hit after its release toggles all sixteen bits
.subckt pixel_counter count load_b vdd vss
xhit_buffer clock0 count vdd vss sg13g2_buf_1
xbit0 q0 qb0 clock0 qb0 load_b vss vss vdd vdd vss sg13g2_sdfbbp_1
xbit1 q1 qb1 qb0 qb1 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit2 q2 qb2 qb1 qb2 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit3 q3 qb3 qb2 qb3 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit4 q4 qb4 qb3 qb4 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit5 q5 qb5 qb4 qb5 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit6 q6 qb6 qb5 qb6 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit7 q7 qb7 qb6 qb7 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit8 q8 qb8 qb7 qb8 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit9 q9 qb9 qb8 qb9 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit10 q10 qb10 qb9 qb10 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit11 q11 qb11 qb10 qb11 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit12 q12 qb12 qb11 qb12 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit13 q13 qb13 qb12 qb13 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit14 q14 qb14 qb13 qb14 vdd vss vss load_b vdd vss sg13g2_sdfbbp_1
xbit15 q15 qb15 qb14 qb15 load_b vss vss vdd vdd vss sg13g2_sdfbbp_1

* wire estimates
cwire_q0 q0 vss 2f
cwire_qb0 qb0 vss 3f
cwire_q1 q1 vss 2f
cwire_qb1 qb1 vss 3f
cwire_q2 q2 vss 2f
cwire_qb2 qb2 vss 3f
cwire_q3 q3 vss 2f
cwire_qb3 qb3 vss 3f
cwire_q4 q4 vss 2f
cwire_qb4 qb4 vss 3f
cwire_q5 q5 vss 2f
cwire_qb5 qb5 vss 3f
cwire_q6 q6 vss 2f
cwire_qb6 qb6 vss 3f
cwire_q7 q7 vss 2f
cwire_qb7 qb7 vss 3f
cwire_q8 q8 vss 2f
cwire_qb8 qb8 vss 3f
cwire_q9 q9 vss 2f
cwire_qb9 qb9 vss 3f
cwire_q10 q10 vss 2f
cwire_qb10 qb10 vss 3f
cwire_q11 q11 vss 2f
cwire_qb11 qb11 vss 3f
cwire_q12 q12 vss 2f
cwire_qb12 qb12 vss 3f
cwire_q13 q13 vss 2f
cwire_qb13 qb13 vss 3f
cwire_q14 q14 vss 2f
cwire_qb14 qb14 vss 3f
cwire_q15 q15 vss 2f
cwire_qb15 qb15 vss 3f
.ends
