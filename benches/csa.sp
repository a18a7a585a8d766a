csa: hold release, then an 8 fC hit, against a twin that is never held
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

* tail bias of the shaper otas that load each output, at mid-code
itail vdd vtn 8u
xdiode vtn vtn 0 0 sg13_lv_nmos w=16u l=4u ng=2

* hold through kit buffers
vhold hold_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
rhold hold_s hold_a 50
xbuffer_held hold_held hold_a vdd 0 sg13g2_buf_1
xbuffer_free hold_free 0 vdd 0 sg13g2_buf_1

* held channel, loaded by the shaper's c_hp and ota0
xcsa_held in_held out_held hold_held ibias_held vdd_held 0 csa
cdetector_held in_held 0 2p
idetector_held in_held 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {charge/1.5n} {t_hit+1.5n} {charge/1.5n} {t_hit+2n} 0)
xchp_held out_held hp_held cap_cmim w=74.8u l=74.8u
xota_held vmid hp_held hp_held vtn vdd 0 ota

* free channel
xcsa_free in_free out_free hold_free ibias_free vdd_free 0 csa
cdetector_free in_free 0 2p
idetector_free in_free 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {charge/1.5n} {t_hit+1.5n} {charge/1.5n} {t_hit+2n} 0)
xchp_free out_free hp_free cap_cmim w=74.8u l=74.8u
xota_free vmid hp_free hp_free vtn vdd 0 ota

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
.endc
.end
