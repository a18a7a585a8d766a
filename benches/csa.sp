csa: hold release, start-up in hold, recovery from 80 fC, and the loop margins of the feedback network
.param t_release=2u t_hit=6u charge=8f
.options method=gear reltol=1e-4

* supplies
vsupply vdd 0 {vdd}
vsense_held vdd vdd_held 0
vsense_free vdd vdd_free 0
vmid_source vmid 0 {vdd/2}

* 10 uA bias sinks with 10 Mohm parallel
ibias_held ibias_held 0 10u
rbias_held ibias_held 0 10meg
ibias_free ibias_free 0 10u
rbias_free ibias_free 0 10meg

* tail bias of the shaper otas that load each output, from the bias block and the dac at code 16
ireference 0 iref 10u
rreference iref 0 10meg
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xcsa_load ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_load ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xbuffer_high code_high vdd vdd 0 sg13g2_buf_1
xbuffer_low code_low 0 vdd 0 sg13g2_buf_1
xdac ib_dac vtn code_high code_low code_low code_low code_low vdd 0 dac
xdiode vtn vtn 0 0 sg13_lv_nmos w=16u l=4u ng=2
cwire_vtn vtn 0 20f

* hold through kit buffers
vhold hold_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
rhold hold_s hold_a 50
xbuffer_held hold_held hold_a vdd 0 sg13g2_buf_1
xbuffer_free hold_free 0 vdd 0 sg13g2_buf_1

* held channel, loaded by the shaper's c_hp (16.8 pF) and the two ota units of its high-pass
xcsa_held in_held out_held hold_held ibias_held vdd_held 0 csa
cdetector_held in_held 0 2p
idetector_held in_held 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {charge/1.5n} {t_hit+1.5n} {charge/1.5n} {t_hit+2n} 0)
xchp_held_1 out_held hp_held cap_cmim w=74.8u l=74.8u
xchp_held_2 out_held hp_held cap_cmim w=74.8u l=74.8u
xota_held_1 vmid hp_held hp_held vtn vdd 0 ota
xota_held_2 vmid hp_held hp_held vtn vdd 0 ota

* free channel
xcsa_free in_free out_free hold_free ibias_free vdd_free 0 csa
cdetector_free in_free 0 2p
idetector_free in_free 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {charge/1.5n} {t_hit+1.5n} {charge/1.5n} {t_hit+2n} 0)
xchp_free_1 out_free hp_free cap_cmim w=74.8u l=74.8u
xchp_free_2 out_free hp_free cap_cmim w=74.8u l=74.8u
xota_free_1 vmid hp_free hp_free vtn vdd 0 ota
xota_free_2 vmid hp_free hp_free vtn vdd 0 ota

* free channel hit by 80 fc, for the recovery
ibias_large ibias_large 0 10u
rbias_large ibias_large 0 10meg
xcsa_large in_large out_large hold_free ibias_large vdd 0 csa
cdetector_large in_large 0 2p
idetector_large in_large 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {10*charge/1.5n} {t_hit+1.5n} {10*charge/1.5n} {t_hit+2n} 0)
xchp_large_1 out_large hp_large cap_cmim w=74.8u l=74.8u
xchp_large_2 out_large hp_large cap_cmim w=74.8u l=74.8u
xota_large_1 vmid hp_large hp_large vtn vdd 0 ota
xota_large_2 vmid hp_large hp_large vtn vdd 0 ota

* channel held from a 1 us supply ramp until 16 us, as in the calibration
vsupply_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
ibias_ramp ibias_ramp 0 pwl(0 0 1u 10u)
rbias_ramp ibias_ramp 0 10meg
vhold_ramp hold_ramp_s 0 pwl(0 0 1u {vdd} 16u {vdd} 16.001u 0)
rhold_ramp hold_ramp_s hold_ramp_a 50
xbuffer_ramp hold_ramp hold_ramp_a vdd_ramp 0 sg13g2_buf_1
xcsa_ramp in_ramp out_ramp hold_ramp ibias_ramp vdd_ramp 0 csa
cdetector_ramp in_ramp 0 2p
xchp_ramp_1 out_ramp hp_ramp cap_cmim w=74.8u l=74.8u
xchp_ramp_2 out_ramp hp_ramp cap_cmim w=74.8u l=74.8u
xota_ramp_1 vmid hp_ramp hp_ramp vtn vdd 0 ota
xota_ramp_2 vmid hp_ramp hp_ramp vtn vdd 0 ota

* csa loop held, opened at the follower output as in the stability bench
ibias_open ibias_open 0 10u
rbias_open ibias_open 0 10meg
xbuffer_open hold_open vdd vdd 0 sg13g2_buf_1
xamplifier_open in_open follower_open hold_open ibias_open vdd 0 csa_amplifier
xfeedback_open in_open return_open hold_open ibias_open vdd 0 csa_feedback
cdetector_open in_open 0 2p
xchp_open_1 follower_open hp_open cap_cmim w=74.8u l=74.8u
xchp_open_2 follower_open hp_open cap_cmim w=74.8u l=74.8u
xota_open_1 vmid hp_open hp_open vtn vdd 0 ota
xota_open_2 vmid hp_open hp_open vtn vdd 0 ota
lbreak_open follower_open return_open 1g
cinject_open return_open drive_open 1
vinject_open drive_open 0 dc 0 ac 1

* reset gate replica loop, opened at the level shift input, free and held
ibias_loop ibias_loop 0 20u
rbias_loop ibias_loop 0 10meg
xpdiode_loop ibias_loop ibias_loop vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xbuffer_loop_free hold_b_free vdd vdd 0 sg13g2_buf_1
xbuffer_loop_held hold_b_held 0 vdd 0 sg13g2_buf_1
xgate_free drain_free sense_free rgate_free hold_b_free ibias_loop vdd 0 reset_gate
lbreak_free drain_free sense_free 1g
cinject_free sense_free drive_free 1
vinject_free drive_free 0 dc 0 ac 1
xgate_held drain_held sense_held rgate_held hold_b_held ibias_loop vdd 0 reset_gate
lbreak_held drain_held sense_held 1g
cinject_held sense_held drive_held 1
vinject_held drive_held 0 dc 0 ac 1

.control
save v(out_held) v(out_free) v(xcsa_held.xamplifier.amp) v(xcsa_held.xamplifier.fold) v(vdd) i(vsense_free)
tran 1n 8u
let ceiling = v(vdd)[0] - 0.15
let shift = v(out_held) - v(out_free)
let cascode_vsd = v(xcsa_held.xamplifier.fold) - v(xcsa_held.xamplifier.amp)

meas tran base_held avg v(out_held) from=5.9u to=5.99u
meas tran base_free avg v(out_free) from=5.9u to=5.99u
meas tran top_held find v(out_held) at=6.3u
meas tran top_free find v(out_free) at=6.3u
meas tran amp_top max v(xcsa_held.xamplifier.amp) from=6u to=6.5u
meas tran cascode_low min cascode_vsd from=6u to=6.5u
meas tran shift_peak max shift from=2.05u to=5.99u
meas tran shift_low min shift from=2.05u to=5.99u
meas tran supply_current avg i(vsense_free) from=5u to=5.99u

let step_mv = (top_held - base_held) * 1000
let step_free_mv = (top_free - base_free) * 1000
let step_change_mv = step_mv - step_free_mv
let pedestal_mv = (base_held - base_free) * 1000
let pedestal_peak_mv = max(abs(shift_peak), abs(shift_low)) * 1000
let margin_mv = (ceiling - amp_top) * 1000
let cascode_vsd_mv = cascode_low * 1000
let csa_current_ua = supply_current * 1e6
let csa_out_dc_mv = base_free * 1000
print margin_mv cascode_vsd_mv step_mv step_free_mv step_change_mv pedestal_mv pedestal_peak_mv csa_current_ua csa_out_dc_mv

* recovery: csa_out back within 1 mV of its level before the hit
save v(out_large) v(out_ramp) v(out_free)
tran 20n 3m 0 0.2u
meas tran base_large avg v(out_large) from=3u to=5.99u
let excess = v(out_large) - base_large
meas tran top_large max v(out_large) from=6u to=7u
meas tran t_back when excess=1m fall=last
let recovery_us = (t_back - 6u) * 1e6
let large_top_mv = (top_large - base_large) * 1000
print large_top_mv recovery_us

* start-up in hold, against the free operating point
meas tran free_level avg v(out_free) from=3u to=5.99u
meas tran ramp_release find v(out_ramp) at=15.99u
meas tran ramp_late find v(out_ramp) at=27.5u
let startup_offset_mv = (ramp_release - free_level) * 1000
let release_offset_mv = (ramp_late - free_level) * 1000
print startup_offset_mv release_offset_mv

* reset gate loop
save v(drain_free) v(sense_free) v(drain_held) v(sense_held) v(follower_open) v(return_open)
ac dec 50 1 1g
let gain_free = -v(drain_free) / v(sense_free)
let gain_held = -v(drain_held) / v(sense_held)
let gain_free_db = db(gain_free)
let gain_held_db = db(gain_held)
let phase_free = 180 + cph(gain_free) * 180 / pi
let phase_held = 180 + cph(gain_held) * 180 / pi
meas ac crossover_free when gain_free_db=0 fall=1
meas ac crossover_held when gain_held_db=0 fall=1
meas ac pm_free find phase_free at=crossover_free
meas ac pm_held find phase_held at=crossover_held
meas ac dc_gain_free find gain_free_db at=10
let rgate_pm_free_deg = pm_free
let rgate_pm_held_deg = pm_held
let rgate_pm_deg = min(pm_free, pm_held)
let rgate_crossover_khz = crossover_free / 1e3
print rgate_pm_deg rgate_pm_free_deg rgate_pm_held_deg rgate_crossover_khz dc_gain_free

let held_loop = -v(follower_open) / v(return_open)
let held_loop_db = db(held_loop)
let held_phase = 180 + cph(held_loop) * 180 / pi
meas ac held_crossover when held_loop_db=0 fall=1
meas ac csa_held_pm_deg find held_phase at=held_crossover
print csa_held_pm_deg
.endc
.end
