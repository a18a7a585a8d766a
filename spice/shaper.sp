.subckt shaper csa_out out vmid vtn vdd vss

* high-pass
xc_hp1 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp2 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp3 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp4 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp5 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp6 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp7 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp8 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp9 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp10 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp11 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp12 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp13 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xc_hp14 csa_out hp cap_cmim w=20u l=20u $ unit 0.6 pF, 14 units give tau_hp = 2/(2 pi f_c)
xota0 vmid hp hp vtn vdd vss ota

* first integrator
xota1 hp out lp1 vtn vdd vss ota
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

* second integrator
xota2 lp1 out out vtn vdd vss ota
xc_out1 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm
xc_out2 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm
xc_out3 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm
xc_out4 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm
xc_out5 out vss cap_cmim w=20u l=20u $ unit 0.6 pF, C2 sets f_c with Gm
.ends
