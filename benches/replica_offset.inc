* the replica with an ideal offset source in series with the chopped ota's input, for the replica
* testbench only. the drawn replica has no such source, since layout versus schematic refuses it.
* the deck must also read spice/replica.sp for the switch and gate subcircuits, and the ota.
* keep this copy in step with the replica in spice/replica.sp.
.subckt replica_offset v_hi v_lo v_int ibuf vtn rep_reset chop strobe plate_b vdd vss
.param os=0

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

* offset under test, in series with the chopped input
vos chopped_p ota_p {os}

xota3 ota_p chopped_n ota_out vtn vdd vss ota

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
xc_rep1 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep2 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep3 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep4 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep5 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep6 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep7 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep8 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep9 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2
xc_rep10 plate_a plate_b cap_cmim w=20u l=20u $ unit 0.6 pF, C_rep = 2 C2

* return buffer bias
xbuf_diode ibuf ibuf vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ takes the 5 uA from the bias block
xbuf_ref bias_n ibuf vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ half of ibuf into the NMOS reference
xbuf_ref_diode bias_n bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ NMOS reference for tail and sink
xbuf_tail buf_tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 2.5 uA, 1:1 of the reference

* return buffer, two stages, v_ret fed back to the gate on the diode side
xbuf_in_int buf_out1 v_int buf_tail vss sg13_lv_nmos w=8u l=2u ng=1 $ weak inversion pair for gain, inputs near 0.72 V
xbuf_in_ret buf_diode v_ret buf_tail vss sg13_lv_nmos w=8u l=2u ng=1 $ matched to xbuf_in_int
xbuf_load_diode buf_diode buf_diode vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror load, same Vsg as the output device for zero offset
xbuf_load buf_out1 buf_diode vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ matched to xbuf_load_diode
xbuf_drive v_ret buf_out1 vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ 5 times the load, 6.25 uA of class-A drive
xbuf_sink v_ret bias_n vss vss sg13_lv_nmos w=5u l=2u ng=1 $ 2.5 times the reference, balances xbuf_drive
xc_miller buf_out1 miller cap_cmim w=28u l=28u $ 1.2 pF keeps the loop near 4 MHz
xr_zero miller v_ret vss rppd w=1u l=30u b=0 $ about 8 kohm, near 1/gm of xbuf_drive to cancel the right-half-plane zero
xc_ret v_ret vss cap_cmim w=28u l=28u $ 1.2 pF holds v_ret through the chop step
.ends
