.subckt shaper csa_out hp out vmid vtn vdd vss

* each section is two ota units in parallel on twice the capacitor units, which halves the
* noise power at out; the replica keeps one unit on C_rep, so the calibration ratio holds

* high-pass
xota0_1 vmid hp hp vtn vdd vss ota
xota0_2 vmid hp hp vtn vdd vss ota
xc_hp1 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp2 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp3 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp4 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp5 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp6 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp7 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp8 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp9 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp10 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp11 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp12 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp13 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp14 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp15 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp16 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp17 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp18 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp19 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp20 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp21 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp22 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp23 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp24 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp25 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp26 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp27 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)
xc_hp28 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 28 units give tau_hp = 2/(2 pi f_c)

* first integrator
xota1_1 hp out lp1 vtn vdd vss ota
xota1_2 hp out lp1 vtn vdd vss ota
xc_lp1_1 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_2 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_3 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_4 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_5 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_6 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_7 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_8 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_9 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_10 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_11 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_12 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_13 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_14 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_15 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_16 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_17 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_18 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_19 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth
xc_lp1_20 lp1 vss cap_cmim w=20u l=20u $ unit 0.6 pF, C1 = 2 C2 for Butterworth

* second integrator
xota2_1 lp1 out out vtn vdd vss ota
xota2_2 lp1 out out vtn vdd vss ota
xc_out1 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out2 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out3 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out4 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out5 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out6 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out7 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out8 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out9 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
xc_out10 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm, five units an ota unit against ten in C_rep
.ends
