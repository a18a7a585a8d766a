* the operating point at code 31 found no solution at ss_cold without a shunt on the nodes; 1e12 ohm
* moves the servos' integrator nodes by picoamps
.options method=gear reltol=1e-4 rshunt=1e12

vsupply vdd 0 {vdd}
vmid_source vmid 0 {vdd/2}
xbuffer_hold hold 0 vdd 0 sg13g2_buf_1

* leakage servo, its output current taken through a probe into the input, which takes an ac
* current; the loop gain is then -i_servo / (i_injected + i_servo). the injections are off outside
* their own analysis, since they would swing the shared ota tail line
.subckt servo_loop in servo_out hold vdd vmid vtn
ireference 0 iref 10u
rreference iref 0 10meg
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xdac_load ib_dac ib_dac vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_load ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xamplifier in out hold ib_csa vdd 0 csa_amplifier
* boost low, as outside hold
xfeedback in out pz cz czref nsink hold 0 ib_csa vdd 0 csa_feedback
xservo servo_out cz czref nsink hold vdd 0 csa_servo
cdetector in 0 2p
xchp out pz cap_cmim w=105.8u l=105.8u
xota_1 vmid pz pz vtn vdd 0 ota
xota_2 vmid pz pz vtn vdd 0 ota
.ends
xservo_none none_in none_servo hold vdd vmid vtn servo_loop
vprobe_none none_servo none_in 0
iinject_none 0 none_in dc 0 ac 0
xservo_out out_in out_servo hold vdd vmid vtn servo_loop
vprobe_out out_servo out_in 0
iinject_out 0 out_in dc 0 ac 0
ileak_out out_in 0 5n
xservo_into into_in into_servo hold vdd vmid vtn servo_loop
vprobe_into into_servo into_in 0
iinject_into 0 into_in dc 0 ac 0
ileak_into into_in 0 -5n

* shaper otas in unity gain, each section's two units on its own capacitor units
* tails from the bias block and the dac through the core's tail diode, code 0 first and then 31
ireference 0 iref 10u
rreference iref 0 10meg
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xbuf_load ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vcode code 0 0
xbuffer_code bit code vdd 0 sg13g2_buf_1
xdac ib_dac vtn bit bit bit bit bit vdd 0 dac
xdiode vtn vtn 0 0 sg13_lv_nmos w=16u l=4u ng=2
cwire_vtn vtn 0 20f

* ota2 with c2, loop closed for dc by a large inductor and driven in ac through a large capacitor
xota2_1 vmid in2 out2 vtn vdd 0 ota
xota2_2 vmid in2 out2 vtn vdd 0 ota
xc2_1 out2 0 cap_cmim w=20u l=20u
xc2_2 out2 0 cap_cmim w=20u l=20u
xc2_3 out2 0 cap_cmim w=20u l=20u
xc2_4 out2 0 cap_cmim w=20u l=20u
xc2_5 out2 0 cap_cmim w=20u l=20u
xc2_6 out2 0 cap_cmim w=20u l=20u
xc2_7 out2 0 cap_cmim w=20u l=20u
xc2_8 out2 0 cap_cmim w=20u l=20u
xc2_9 out2 0 cap_cmim w=20u l=20u
xc2_10 out2 0 cap_cmim w=20u l=20u
cload2 out2 0 100f
lbreak2 out2 in2 1g
cinject2 in2 drive2 1
vprobe2 drive2 0 dc 0 ac 1

* ota1 with c1
xota1_1 vmid in1 out1 vtn vdd 0 ota
xota1_2 vmid in1 out1 vtn vdd 0 ota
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
xc1_11 out1 0 cap_cmim w=20u l=20u
xc1_12 out1 0 cap_cmim w=20u l=20u
xc1_13 out1 0 cap_cmim w=20u l=20u
xc1_14 out1 0 cap_cmim w=20u l=20u
xc1_15 out1 0 cap_cmim w=20u l=20u
xc1_16 out1 0 cap_cmim w=20u l=20u
xc1_17 out1 0 cap_cmim w=20u l=20u
xc1_18 out1 0 cap_cmim w=20u l=20u
xc1_19 out1 0 cap_cmim w=20u l=20u
xc1_20 out1 0 cap_cmim w=20u l=20u
lbreak1 out1 in1 1g
cinject1 in1 drive1 1
vprobe1 drive1 0 dc 0 ac 1

* ota0 with c_hp, whose far plate sits on the low-impedance csa output
xota0_1 vmid in0 out0 vtn vdd 0 ota
xota0_2 vmid in0 out0 vtn vdd 0 ota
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
xhp_15 out0 0 cap_cmim w=20u l=20u
xhp_16 out0 0 cap_cmim w=20u l=20u
xhp_17 out0 0 cap_cmim w=20u l=20u
xhp_18 out0 0 cap_cmim w=20u l=20u
xhp_19 out0 0 cap_cmim w=20u l=20u
xhp_20 out0 0 cap_cmim w=20u l=20u
xhp_21 out0 0 cap_cmim w=20u l=20u
xhp_22 out0 0 cap_cmim w=20u l=20u
xhp_23 out0 0 cap_cmim w=20u l=20u
xhp_24 out0 0 cap_cmim w=20u l=20u
xhp_25 out0 0 cap_cmim w=20u l=20u
xhp_26 out0 0 cap_cmim w=20u l=20u
xhp_27 out0 0 cap_cmim w=20u l=20u
xhp_28 out0 0 cap_cmim w=20u l=20u
lbreak0 out0 in0 1g
cinject0 in0 drive0 1
vprobe0 drive0 0 dc 0 ac 1

* low-pass alone, driven against vmid
vlowpass lowpass_in vmid dc 0 ac 1
xlowpass1_1 lowpass_in lowpass_out lowpass1 vtn vdd 0 ota
xlowpass1_2 lowpass_in lowpass_out lowpass1 vtn vdd 0 ota
xlowpass_c1_1 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_2 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_3 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_4 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_5 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_6 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_7 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_8 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_9 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_10 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_11 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_12 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_13 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_14 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_15 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_16 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_17 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_18 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_19 lowpass1 0 cap_cmim w=20u l=20u
xlowpass_c1_20 lowpass1 0 cap_cmim w=20u l=20u
xlowpass2_1 lowpass1 lowpass_out lowpass_out vtn vdd 0 ota
xlowpass2_2 lowpass1 lowpass_out lowpass_out vtn vdd 0 ota
xlowpass_c2_1 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_2 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_3 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_4 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_5 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_6 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_7 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_8 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_9 lowpass_out 0 cap_cmim w=20u l=20u
xlowpass_c2_10 lowpass_out 0 cap_cmim w=20u l=20u
cload_lowpass lowpass_out 0 100f

.control
* servo loop with no leakage and with 5 nA out of and into the input, at code 0. a loop gain
* that stays below one has no margin to report; its peak is printed instead
alter iinject_none acmag=1
alter iinject_out acmag=1
alter iinject_into acmag=1
ac dec 50 0.1 10meg
let servo_pm_deg = 180
let servo_current = i(vprobe_none)
let servo_loop = -servo_current / (1 + servo_current)
let servo_db = db(servo_loop)
let servo_deg = 180 + cph(servo_loop) * 180 / pi
let servo_none_peak_db = vecmax(servo_db)
let servo_none_pm_deg = 180
let servo_none_crossover_hz = 0
let k = 1
let points = length(servo_db)
while k < points
  if servo_db[k-1] ge 0 and servo_db[k] lt 0
    let share = servo_db[k-1] / (servo_db[k-1] - servo_db[k])
    let servo_none_pm_deg = servo_deg[k-1] + share * (servo_deg[k] - servo_deg[k-1])
    let servo_none_crossover_hz = real(frequency[k-1]) * exp(share * ln(real(frequency[k]) / real(frequency[k-1])))
    let k = points
  end
  let k = k + 1
end
print servo_none_peak_db servo_none_crossover_hz servo_none_pm_deg
let servo_pm_deg = min(servo_pm_deg, servo_none_pm_deg)
let servo_current = i(vprobe_out)
let servo_loop = -servo_current / (1 + servo_current)
let servo_db = db(servo_loop)
let servo_deg = 180 + cph(servo_loop) * 180 / pi
let servo_out_peak_db = vecmax(servo_db)
let servo_out_pm_deg = 180
let servo_out_crossover_hz = 0
let k = 1
let points = length(servo_db)
while k < points
  if servo_db[k-1] ge 0 and servo_db[k] lt 0
    let share = servo_db[k-1] / (servo_db[k-1] - servo_db[k])
    let servo_out_pm_deg = servo_deg[k-1] + share * (servo_deg[k] - servo_deg[k-1])
    let servo_out_crossover_hz = real(frequency[k-1]) * exp(share * ln(real(frequency[k]) / real(frequency[k-1])))
    let k = points
  end
  let k = k + 1
end
print servo_out_peak_db servo_out_crossover_hz servo_out_pm_deg
let servo_pm_deg = min(servo_pm_deg, servo_out_pm_deg)
let servo_current = i(vprobe_into)
let servo_loop = -servo_current / (1 + servo_current)
let servo_db = db(servo_loop)
let servo_deg = 180 + cph(servo_loop) * 180 / pi
let servo_into_peak_db = vecmax(servo_db)
let servo_into_pm_deg = 180
let servo_into_crossover_hz = 0
let k = 1
let points = length(servo_db)
while k < points
  if servo_db[k-1] ge 0 and servo_db[k] lt 0
    let share = servo_db[k-1] / (servo_db[k-1] - servo_db[k])
    let servo_into_pm_deg = servo_deg[k-1] + share * (servo_deg[k] - servo_deg[k-1])
    let servo_into_crossover_hz = real(frequency[k-1]) * exp(share * ln(real(frequency[k]) / real(frequency[k-1])))
    let k = points
  end
  let k = k + 1
end
print servo_into_peak_db servo_into_crossover_hz servo_into_pm_deg
let servo_pm_deg = min(servo_pm_deg, servo_into_pm_deg)
print servo_pm_deg
alter iinject_none acmag=0
alter iinject_out acmag=0
alter iinject_into acmag=0
op
let level = v(vdd)
set level = $&level

* code 0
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
meas ac pm2 find p2 when m2=1 fall=1
meas ac pm1 find p1 when m1=1 fall=1
meas ac pm0 find p0 when m0=1 fall=1
let pm = min(min(pm2, pm1), pm0)
let gain_db = db(mag(v(lowpass_out)))
meas ac gain_dc find gain_db at=1k
meas ac gain_max max gain_db
let gain_cut = gain_dc - 3.0103
meas ac cutoff when gain_db=gain_cut fall=1
let peaking = gain_max - gain_dc
let cutoff_mhz = cutoff / 1e6
set pm_low = $&pm
set cutoff_low = $&cutoff_mhz
set peaking_low = $&peaking

* code 31
alter vcode dc = $level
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
meas ac pm2 find p2 when m2=1 fall=1
meas ac pm1 find p1 when m1=1 fall=1
meas ac pm0 find p0 when m0=1 fall=1
let pm = min(min(pm2, pm1), pm0)
let gain_db = db(mag(v(lowpass_out)))
meas ac gain_dc find gain_db at=1k
meas ac gain_max max gain_db
let gain_cut = gain_dc - 3.0103
meas ac cutoff when gain_db=gain_cut fall=1
let peaking = gain_max - gain_dc
let cutoff_mhz = cutoff / 1e6
let ota_pm_code0_deg = $pm_low
let ota_pm_code31_deg = pm
let ota_pm_deg = min(ota_pm_code0_deg, ota_pm_code31_deg)
let lowpass_fc_code0_mhz = $cutoff_low
let lowpass_peaking_code0_db = $peaking_low
let lowpass_fc_code31_mhz = cutoff_mhz
let lowpass_peaking_code31_db = peaking
print ota_pm_deg ota_pm_code0_deg ota_pm_code31_deg
print lowpass_fc_code0_mhz lowpass_peaking_code0_db lowpass_fc_code31_mhz lowpass_peaking_code31_db
.endc
