stability: loop gain of the feedback amplifiers
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vmid_source vmid 0 {vdd/2}

* csa loop, broken at the follower output
ibias_csa ibias_csa 0 10u
rbias_csa ibias_csa 0 10meg
xbuffer_hold hold 0 vdd 0 sg13g2_buf_1
xcsa_amplifier csa_in csa_follower hold ibias_csa vdd 0 csa_amplifier
xcsa_feedback csa_in csa_return hold ibias_csa vdd 0 csa_feedback
cdetector csa_in 0 2p
* next stage: the shaper's c_hp into ota0, which holds hp at vmid
xchp csa_follower csa_hp cap_cmim w=74.8u l=74.8u
xota_hp vmid csa_hp csa_hp vtn vdd 0 ota
lbreak csa_follower csa_return 1g
cinject csa_return csa_drive 1
vinject csa_drive 0 dc 0 ac 1

* the closed csa beside it, to show that the break leaves the operating point where it was
ibias_closed ibias_closed 0 10u
rbias_closed ibias_closed 0 10meg
xcsa closed_in closed_out hold ibias_closed vdd 0 csa
cdetector_closed closed_in 0 2p

* shaper otas in unity gain, each with its own capacitor, at mid-code tail current
itail vdd vtn 8u
xdiode vtn vtn 0 0 sg13_lv_nmos w=16u l=4u ng=2

* ota2 with c2, loop closed for dc by a large inductor and driven in ac through a large capacitor
xota2 vmid in2 out2 vtn vdd 0 ota
xc2_1 out2 0 cap_cmim w=20u l=20u
xc2_2 out2 0 cap_cmim w=20u l=20u
xc2_3 out2 0 cap_cmim w=20u l=20u
xc2_4 out2 0 cap_cmim w=20u l=20u
xc2_5 out2 0 cap_cmim w=20u l=20u
cload2 out2 0 100f
lbreak2 out2 in2 1g
cinject2 in2 drive2 1
vprobe2 drive2 0 dc 0 ac 1

* ota1 with c1
xota1 vmid in1 out1 vtn vdd 0 ota
xc1_1 out1 0 cap_cmim w=20u l=20u
xc1_2 out1 0 cap_cmim w=20u l=20u
xc1_3 out1 0 cap_cmim w=20u l=20u
xc1_4 out1 0 cap_cmim w=20u l=20u
xc1_5 out1 0 cap_cmim w=20u l=20u
xc1_6 out1 0 cap_cmim w=20u l=20u
xc1_7 out1 0 cap_cmim w=20u l=20u
xc1_8 out1 0 cap_cmim w=20u l=20u
xc1_9 out1 0 cap_cmim w=20u l=20u
xc1_10 out1 0 cap_cmim w=20u l=20u
lbreak1 out1 in1 1g
cinject1 in1 drive1 1
vprobe1 drive1 0 dc 0 ac 1

* ota0 with c_hp, whose far plate sits on the low-impedance csa output
xota0 vmid in0 out0 vtn vdd 0 ota
xhp_1 out0 0 cap_cmim w=20u l=20u
xhp_2 out0 0 cap_cmim w=20u l=20u
xhp_3 out0 0 cap_cmim w=20u l=20u
xhp_4 out0 0 cap_cmim w=20u l=20u
xhp_5 out0 0 cap_cmim w=20u l=20u
xhp_6 out0 0 cap_cmim w=20u l=20u
xhp_7 out0 0 cap_cmim w=20u l=20u
xhp_8 out0 0 cap_cmim w=20u l=20u
xhp_9 out0 0 cap_cmim w=20u l=20u
xhp_10 out0 0 cap_cmim w=20u l=20u
xhp_11 out0 0 cap_cmim w=20u l=20u
xhp_12 out0 0 cap_cmim w=20u l=20u
xhp_13 out0 0 cap_cmim w=20u l=20u
xhp_14 out0 0 cap_cmim w=20u l=20u
lbreak0 out0 in0 1g
cinject0 in0 drive0 1
vprobe0 drive0 0 dc 0 ac 1

.control
op
let csa_closed_mv = 1000 * v(closed_out)
let csa_opened_mv = 1000 * v(csa_follower)
print csa_closed_mv csa_opened_mv
ac dec 50 100 10g
let csa_loop = -v(csa_follower) / v(csa_return)
let csa_loop_db = db(csa_loop)
let csa_loop_deg = cph(csa_loop) * 180 / pi
meas ac csa_crossover when csa_loop_db=0 fall=1
meas ac csa_phase find csa_loop_deg at=csa_crossover
meas ac csa_midband_db find csa_loop_db at=100k
let csa_pm_deg = 180 + csa_phase
let csa_crossover_mhz = csa_crossover / 1e6
print csa_pm_deg csa_crossover_mhz csa_midband_db
ac dec 40 1k 1g
let t2 = -v(out2)/v(in2)
let t1 = -v(out1)/v(in1)
let t0 = -v(out0)/v(in0)
let m2 = abs(t2)
let m1 = abs(t1)
let m0 = abs(t0)
let p2 = 180 + 180/pi*cph(t2)
let p1 = 180 + 180/pi*cph(t1)
let p0 = 180 + 180/pi*cph(t0)
meas ac fu2 when m2=1 fall=1
meas ac fu1 when m1=1 fall=1
meas ac fu0 when m0=1 fall=1
meas ac pm2 find p2 when m2=1 fall=1
meas ac pm1 find p1 when m1=1 fall=1
meas ac pm0 find p0 when m0=1 fall=1
let ota_pm_deg = pm2
if pm1 < ota_pm_deg
  let ota_pm_deg = pm1
end
if pm0 < ota_pm_deg
  let ota_pm_deg = pm0
end
print ota_pm_deg
.endc
.end
