csa: hold release, start-up in hold, recovery from 80 fC, and the amplifier's loop during hold
.param t_release=2u t_hit=6u charge=8f
.options method=gear reltol=1e-4 rshunt=1e12

* supplies
vsupply vdd 0 {vdd}
vsense_held vdd vdd_held 0
vsense_free vdd vdd_free 0
vmid_source vmid 0 {vdd/2}

* charge amplifier fed from its own bias block, with the shaper's c_hp (16.8 pF) and the two ota
* units of its high-pass on pz
.subckt loaded_csa in out pz hold iref vdd_csa vdd vmid vtn
rreference iref 0 10meg
xbias iref ib_csa ib_dac ib_buf vdd_csa 0 bias
xdac_load ib_dac ib_dac vdd_csa vdd_csa sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_load ib_buf ib_buf vdd_csa vdd_csa sg13_lv_pmos w=4u l=2u ng=1
xcsa in out pz hold ib_csa vdd_csa 0 csa
cdetector in 0 2p
xchp_1 out pz cap_cmim w=74.8u l=74.8u
xchp_2 out pz cap_cmim w=74.8u l=74.8u
xota_1 vmid pz pz vtn vdd 0 ota
xota_2 vmid pz pz vtn vdd 0 ota
.ends

* tail bias of the shaper otas, from the bias block and the dac, at code 16 for the transients
ireference 0 iref 10u
rreference iref 0 10meg
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xcsa_load ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_load ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vbit4 bit4 0 {vdd}
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
xbuffer4 code4 bit4 vdd 0 sg13g2_buf_1
xbuffer3 code3 bit3 vdd 0 sg13g2_buf_1
xbuffer2 code2 bit2 vdd 0 sg13g2_buf_1
xbuffer1 code1 bit1 vdd 0 sg13g2_buf_1
xbuffer0 code0 bit0 vdd 0 sg13g2_buf_1
xdac ib_dac vtn code4 code3 code2 code1 code0 vdd 0 dac
xdiode vtn vtn 0 0 sg13_lv_nmos w=16u l=4u ng=2
cwire_vtn vtn 0 20f

* hold through kit buffers
vhold hold_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+10n} 0) ; a 1 ns edge into the buffer stopped the transient at ff hot
rhold hold_s hold_a 50
xbuffer_held hold_held hold_a vdd 0 sg13g2_buf_1
xbuffer_free hold_free 0 vdd 0 sg13g2_buf_1

* held channel
iref_held 0 iref_held 10u
xheld in_held out_held pz_held hold_held iref_held vdd_held vdd vmid vtn loaded_csa
idetector_held in_held 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {charge/1.5n} {t_hit+1.5n} {charge/1.5n} {t_hit+2n} 0)

* free channel
iref_free 0 iref_free 10u
xfree in_free out_free pz_free hold_free iref_free vdd_free vdd vmid vtn loaded_csa
idetector_free in_free 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {charge/1.5n} {t_hit+1.5n} {charge/1.5n} {t_hit+2n} 0)

* free channel hit by 80 fc, for the recovery
iref_large 0 iref_large 10u
xlarge in_large out_large pz_large hold_free iref_large vdd vdd vmid vtn loaded_csa
idetector_large in_large 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {10*charge/1.5n} {t_hit+1.5n} {10*charge/1.5n} {t_hit+2n} 0)

* channel held from a 1 us supply ramp until 16 us, as in the calibration
vsupply_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
iref_ramp 0 iref_ramp pwl(0 0 1u 10u)
vhold_ramp hold_ramp_s 0 pwl(0 0 1u {vdd} 16u {vdd} 16.001u 0)
rhold_ramp hold_ramp_s hold_ramp_a 50
xbuffer_ramp hold_ramp hold_ramp_a vdd_ramp 0 sg13g2_buf_1
xramp in_ramp out_ramp pz_ramp hold_ramp iref_ramp vdd_ramp vdd vmid vtn loaded_csa

* amplifier's loop held, opened at the follower output as in the stability bench
iref_open 0 iref_open 10u
rref_open iref_open 0 10meg
xbias_open iref_open ib_open ib_dac_open ib_buf_open vdd 0 bias
xdac_load_open ib_dac_open ib_dac_open vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_load_open ib_buf_open ib_buf_open vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xbuffer_open hold_open vdd vdd 0 sg13g2_buf_1
xamplifier_open in_open follower_open hold_open ib_open vdd 0 csa_amplifier
* the fold node's usual level as a start for every operating point of the deck. without it the
* first transient stopped on a time step too small at ff_hot (ib_open), and at tt the held loop's
* operating point at code 31 left the open amplifier with its fold node at the floor
.nodeset v(xamplifier_open.fold)={vdd-0.18}
* boost low: the loop in the rest of hold, after the start-up boost, or outside hold
xfeedback_open in_open return_open pz_open cz_open czref_open nsink_open hold_open 0 ib_open vdd 0 csa_feedback
xservo_open in_open cz_open czref_open nsink_open hold_open vdd 0 csa_servo
cdetector_open in_open 0 2p
xchp_open_1 follower_open pz_open cap_cmim w=74.8u l=74.8u
xchp_open_2 follower_open pz_open cap_cmim w=74.8u l=74.8u
xota_open_1 vmid pz_open pz_open vtn vdd 0 ota
xota_open_2 vmid pz_open pz_open vtn vdd 0 ota
lbreak_open follower_open return_open 1g
cinject_open return_open drive_open 1
vinject_open drive_open 0 dc 0 ac 1

.control
save v(out_held) v(out_free) v(xheld.xcsa.xamplifier.amp) v(xheld.xcsa.xamplifier.fold) v(vdd) i(vsense_free)
tran 2n 8u
let ceiling = v(vdd)[0] - 0.15
let shift = v(out_held) - v(out_free)
let cascode_vsd = v(xheld.xcsa.xamplifier.fold) - v(xheld.xcsa.xamplifier.amp)

meas tran base_held avg v(out_held) from=5.9u to=5.99u
meas tran base_free avg v(out_free) from=5.9u to=5.99u
meas tran top_held find v(out_held) at=6.3u
meas tran top_free find v(out_free) at=6.3u
meas tran amp_top max v(xheld.xcsa.xamplifier.amp) from=6u to=6.5u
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
tran 20n 60u 0 0.2u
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

* amplifier's loop during hold at shaper codes 0 and 31
save v(follower_open) v(return_open)
let level = v(vdd)[0]
set level = $&level
* the held channel is released for these operating points, which do not need it: held, its
* operating point at code 0 did not converge at ss cold
alter @vhold[pwl] = [ 0 0 1e-6 0 ]
* the ramp channel is powered for them too: with its supply at 0 V gmin stepping failed at code 31
* and ngspice's transient fallback left the open amplifier at a rail (tt, ss_cold and ff_hot)
alter @vsupply_ramp[pwl] = [ 0 $level 1e-6 $level ]
alter @iref_ramp[pwl] = [ 0 10e-6 1e-6 10e-6 ]
alter vbit4 dc=0
ac dec 50 1 1g
let held_loop = -v(follower_open) / v(return_open)
let held_loop_db = db(held_loop)
let held_phase = 180 + cph(held_loop) * 180 / pi
meas ac held_crossover when held_loop_db=0 fall=1
meas ac held_pm find held_phase at=held_crossover
let csa_held_pm_code0_deg = held_pm
print csa_held_pm_code0_deg
set held_code0 = $&held_pm

alter vbit4 dc=$level
alter vbit3 dc=$level
alter vbit2 dc=$level
alter vbit1 dc=$level
alter vbit0 dc=$level
ac dec 50 1 1g
let held_loop = -v(follower_open) / v(return_open)
let held_loop_db = db(held_loop)
let held_phase = 180 + cph(held_loop) * 180 / pi
meas ac held_crossover when held_loop_db=0 fall=1
meas ac held_pm find held_phase at=held_crossover
let csa_held_pm_code31_deg = held_pm
let csa_held_pm_deg = min($held_code0, csa_held_pm_code31_deg)
print csa_held_pm_code31_deg csa_held_pm_deg
.endc
.end
