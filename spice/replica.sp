.subckt replica_inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum length for speed
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS width for a centred threshold
.ends

.subckt replica_nor a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum length for speed
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum length for speed
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series stack, wider to balance the pull-down
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series stack, wider to balance the pull-down
.ends

.subckt replica_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum length for speed
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum length for speed
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum length for speed
xpa upper a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ series stack, wider to balance the pull-down
xpb lower b upper vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ series stack, wider to balance the pull-down
xpc y c lower vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ series stack, wider to balance the pull-down
.ends

.subckt replica_switch a b on off vdd vss
xn a on b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small to limit charge injection
xp a off b vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ conducts near mid-rail where the NMOS is weak
.ends

.subckt replica_switch_wide a b on off vdd vss
xn a on b vss sg13_lv_nmos w=4u l=0.13u ng=2 $ about 2 kohm, discharges C_rep within 200 ns
xp a off b vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ pairs with the wide NMOS
.ends

.subckt replica_buffer v_int feedback v_ret ibuf vdd vss

* bias
xbuf_diode ibuf ibuf vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ takes the 5 uA from the bias block
xbuf_ref bias_n ibuf vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ half of ibuf into the NMOS reference
xbuf_ref_diode bias_n bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ NMOS reference for tail and sink
xbuf_tail buf_tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 2.5 uA, 1:1 of the reference

* two stages, feedback on the gate of the diode side
xbuf_in_int buf_out1 v_int buf_tail vss sg13_lv_nmos w=8u l=2u ng=1 $ weak inversion pair for gain, inputs near 0.72 V
xbuf_in_ret buf_diode feedback buf_tail vss sg13_lv_nmos w=8u l=2u ng=1 $ matched to xbuf_in_int
xbuf_load_diode buf_diode buf_diode vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror load, same Vsg as the output device for zero offset
xbuf_load buf_out1 buf_diode vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ matched to xbuf_load_diode
xbuf_drive v_ret buf_out1 vdd vdd sg13_lv_pmos w=30u l=2u ng=6 $ 15 times the load, 18.75 uA puts the output pole above the crossover with C_rep on v_ret
xbuf_sink v_ret bias_n vss vss sg13_lv_nmos w=15u l=2u ng=1 $ 7.5 times the reference, balances xbuf_drive
xc_miller buf_out1 miller cap_cmim w=48u l=48u $ 3.5 pF, crossover near 1.3 MHz with 6 pF of C_rep on the output
xr_zero miller v_ret vss rppd w=1u l=10u b=0 $ about 2.7 kohm, near 1/gm of xbuf_drive to cancel the right-half-plane zero
xc_ret v_ret vss cap_cmim w=28u l=28u $ 1.2 pF holds v_ret through the chop step
.ends

.subckt replica v_hi v_lo v_int ibuf vtn rep_reset chop strobe plate_b vdd vss

* switch phases
xinv_reset rep_reset reset_b vdd vss replica_inverter
xinv_strobe strobe strobe_b vdd vss replica_inverter
xinv_chop chop chop_b vdd vss replica_inverter
* strobe and chop change on the same clock edge, so out_a takes strobe directly to avoid a glitch
xnor_out_a rep_reset strobe chop out_a vdd vss replica_nor3
xinv_out_a out_a out_a_b vdd vss replica_inverter
xnor_out_b rep_reset strobe chop_b out_b vdd vss replica_nor3
xinv_out_b out_b out_b_b vdd vss replica_inverter
xnor_return_a rep_reset out_b return_a_b vdd vss replica_nor
xinv_return_a return_a_b return_a vdd vss replica_inverter
xnor_return_b rep_reset out_a return_b_b vdd vss replica_nor
xinv_return_b return_b_b return_b vdd vss replica_inverter

* input chopper
xchop_pp v_hi chopped_p chop_b chop vdd vss replica_switch
xchop_pn v_lo chopped_p chop chop_b vdd vss replica_switch
xchop_np v_lo chopped_n chop_b chop vdd vss replica_switch
xchop_nn v_hi chopped_n chop chop_b vdd vss replica_switch

xota3 chopped_p chopped_n ota_out vtn vdd vss ota

* output switches and integration capacitor
* the output is parked in reset only. parked at the strobe as well, it dumped its charge onto v_ret
* and moved plate b by about 25 mV while the comparator was deciding.
xpark ota_out v_ret rep_reset reset_b vdd vss replica_switch
xout_a ota_out plate_a out_a out_a_b vdd vss replica_switch
xout_b ota_out plate_b out_b out_b_b vdd vss replica_switch
xreturn_a plate_a v_ret return_a return_a_b vdd vss replica_switch
xreturn_b plate_b v_ret return_b return_b_b vdd vss replica_switch
xshort plate_a plate_b rep_reset reset_b vdd vss replica_switch_wide
* the read switch is wide so that plate a holds v_int while the comparator's input pair
* draws its channel charge from plate b
xread plate_a v_int strobe strobe_b vdd vss replica_switch_wide
xc_rep1 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep2 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep3 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep4 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep5 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep6 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep7 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep8 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep9 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit
xc_rep10 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2 for one ota unit

* return buffer, v_ret fed back to its own input
xbuffer v_int v_ret v_ret ibuf vdd vss replica_buffer
.ends
