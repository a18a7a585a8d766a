.subckt dac_inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, drives two switch gates
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos for a centred threshold
.ends

.subckt dac ibias itail d4 d3 d2 d1 d0 vdd vss

* I(itail) = ibias * 4/7 * (1 + 1.380 d4) / (1 + 0.5428 !d3) * 0.96 * 5/9 * 17/9 * (1 + (2 d1 + d0)/17) / (1 + 0.2421 !d2)
* so each coarse bit is an exact power of 1.0557 and d1 d0 add units of 1/17 (steps of 5.3 to 5.9 %)
* about 5.2:1 over the range (5.0 at ss_hot): the OTA's Gm goes as I^0.45 with its wide-swing mirror, against an
* uncalibrated f_c spread of about 2:1 between ss_hot and ff_cold (doc/notes/ota_gm_exponent.md)
* every mirror is a self-biased cascode made of columns (a unit finger under its own cascode finger),
* and a segment switches the common gate of its columns, so no switch carries mirror current
* and every unit keeps the same drain voltage whatever the code

* bit inverters
xinv4 d4 d4_b vdd vss dac_inverter
xbuf4 d4_b d4_t vdd vss dac_inverter
xinv3 d3 d3_b vdd vss dac_inverter
xbuf3 d3_b d3_t vdd vss dac_inverter
xinv2 d2 d2_b vdd vss dac_inverter
xbuf2 d2_b d2_t vdd vss dac_inverter
xinv1 d1 d1_b vdd vss dac_inverter
xbuf1 d1_b d1_t vdd vss dac_inverter
xinv0 d0 d0_b vdd vss dac_inverter
xbuf0 d0_b d0_t vdd vss dac_inverter

* input diode, 7 pmos columns: unit 2u x 2u, cascode 8u x 0.5u
* 1 to 1.4 uA a column, weak inversion, unit drain about 0.14 V
xin_casc ibias ibias in_mid vdd sg13_lv_pmos w=56u l=0.5u ng=7
xin_unit in_mid ibias vdd vdd sg13_lv_pmos w=14u l=2u ng=7
* 3 columns of 0.5428 x 14u in all, joined when d3 is low
xin_seg_casc ibias gate3 in_mid vdd sg13_lv_pmos w=30.40u l=0.5u ng=3
xin_seg_unit in_mid gate3 vdd vdd sg13_lv_pmos w=7.599u l=2u ng=3
xon3_n ibias d3_b gate3 vss sg13_lv_nmos w=0.5u l=0.13u
xon3_p ibias d3_t gate3 vdd sg13_lv_pmos w=0.5u l=0.13u
xoff3 gate3 d3_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* first mirror out, 4 columns, 3.6 to 12.3 uA
xfirst_casc first ibias first_mid vdd sg13_lv_pmos w=32u l=0.5u ng=4
xfirst_unit first_mid ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=4
* 4 columns of 1.380 x 8u in all, joined when d4 is high
xfirst_seg_casc first gate4 first_mid vdd sg13_lv_pmos w=44.16u l=0.5u ng=4
xfirst_seg_unit first_mid gate4 vdd vdd sg13_lv_pmos w=11.04u l=2u ng=4
xon4_n ibias d4_t gate4 vss sg13_lv_nmos w=0.5u l=0.13u
xon4_p ibias d4_b gate4 vdd sg13_lv_pmos w=0.5u l=0.13u
xoff4 gate4 d4_t vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* nmos mirror, 9 to 5 columns: unit 1u x 6u, cascode 8u x 2u, the output units 4 % narrower to centre the
* calibrated codes of the corners in the range
* the long narrow unit keeps its drain near 0.17 V, where the kit's nmos has tolerable output conductance
xmid_casc first first mid_mid vss sg13_lv_nmos w=72u l=2u ng=9
xmid_unit mid_mid first vss vss sg13_lv_nmos w=9u l=6u ng=9
xmid_out_casc second first mid_out vss sg13_lv_nmos w=38.4u l=2u ng=5
xmid_out_unit mid_out first vss vss sg13_lv_nmos w=4.8u l=6u ng=5

* second diode, 9 pmos columns as at the input, so 17 output columns put code 16 near 7.5 uA
xsecond_casc second second second_mid vdd sg13_lv_pmos w=72u l=0.5u ng=9
xsecond_unit second_mid second vdd vdd sg13_lv_pmos w=18u l=2u ng=9
* 2 columns of 0.2421 x 18u in all, joined when d2 is low
xsecond_seg_casc second gate2 second_mid vdd sg13_lv_pmos w=17.43u l=0.5u ng=2
xsecond_seg_unit second_mid gate2 vdd vdd sg13_lv_pmos w=4.358u l=2u ng=2
xon2_n second d2_b gate2 vss sg13_lv_nmos w=0.5u l=0.13u
xon2_p second d2_t gate2 vdd sg13_lv_pmos w=0.5u l=0.13u
xoff2 gate2 d2_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output, 17 columns always on
xout_casc itail second out_mid vdd sg13_lv_pmos w=136u l=0.5u ng=17
xout_unit out_mid second vdd vdd sg13_lv_pmos w=34u l=2u ng=17
* fine units, one column for d0 and two for d1
xfine0_casc itail gate0 out_mid vdd sg13_lv_pmos w=8u l=0.5u ng=1
xfine0_unit out_mid gate0 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xon0_n second d0_t gate0 vss sg13_lv_nmos w=0.5u l=0.13u
xon0_p second d0_b gate0 vdd sg13_lv_pmos w=0.5u l=0.13u
xoff0 gate0 d0_t vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfine1_casc itail gate1 out_mid vdd sg13_lv_pmos w=16u l=0.5u ng=2
xfine1_unit out_mid gate1 vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xon1_n second d1_t gate1 vss sg13_lv_nmos w=0.5u l=0.13u
xon1_p second d1_b gate1 vdd sg13_lv_pmos w=0.5u l=0.13u
xoff1 gate1 d1_t vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends
