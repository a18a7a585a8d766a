.subckt comparator inp inn clk q vdd vss

* clock inverter, clk high evaluates
xclk_n clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u
xclk_p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* strongarm, pmos input for the 0.39 to 0.48 V input range
* weak tail keeps the pair in weak inversion, so its gm/Id gain comes before the latch
xtail tail clk_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* input pair, 40 um2 each for 0.5 mV of pair offset sigma
xin_p left inp tail vdd sg13_lv_pmos w=40u l=1u ng=8
xin_n right inn tail vdd sg13_lv_pmos w=40u l=1u ng=8
* pmos latch, 32 um2 each, a third of its mismatch reaches the input
xlatch_pl out_l out_r left vdd sg13_lv_pmos w=16u l=2u ng=4
xlatch_pr out_r out_l right vdd sg13_lv_pmos w=16u l=2u ng=4
* nmos latch, long and weak so it only completes a decision the pmos side has made;
* a strong one here decides on its own threshold mismatch
xlatch_nl out_l out_r vss vss sg13_lv_nmos w=1u l=8u ng=1
xlatch_nr out_r out_l vss vss sg13_lv_nmos w=1u l=8u ng=1
* reset to vss while clk is low
xreset_l left clk_b vss vss sg13_lv_nmos w=1u l=0.13u
xreset_r right clk_b vss vss sg13_lv_nmos w=1u l=0.13u
xreset_ol out_l clk_b vss vss sg13_lv_nmos w=1u l=0.13u
xreset_or out_r clk_b vss vss sg13_lv_nmos w=1u l=0.13u

* output inverters, equal loads on both latch nodes
xinv_ln set_b out_r vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_lp set_b out_r vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv_rn reset_b out_l vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_rp reset_b out_l vdd vdd sg13_lv_pmos w=1u l=0.13u

* nand sr latch, both inputs high while clk is low so q holds
* q low at power-up: the q_b pull-ups are four times wider than those of q
xnq_n1 q set_b nq_mid vss sg13_lv_nmos w=1u l=0.13u
xnq_n2 nq_mid q_b vss vss sg13_lv_nmos w=1u l=0.13u
xnq_p1 q set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnq_p2 q q_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnb_n1 q_b reset_b nb_mid vss sg13_lv_nmos w=1u l=0.13u
xnb_n2 nb_mid q vss vss sg13_lv_nmos w=1u l=0.13u
xnb_p1 q_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb_p2 q_b q vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
