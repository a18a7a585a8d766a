bias and dac start-up after a 1 us and a 100 us supply ramp, and the charge amplifier's after the 1 us ramp
.options method=gear reltol=1e-4

* bias and dac at code 16, their other outputs on the diodes of the blocks they feed
.subckt tuning iref itail vdd
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xcsa_diode ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_diode ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xbuffer4 d4 vdd vdd 0 sg13g2_buf_1
xbuffer3 d3 0 vdd 0 sg13g2_buf_1
xbuffer2 d2 0 vdd 0 sg13g2_buf_1
xbuffer1 d1 0 vdd 0 sg13g2_buf_1
xbuffer0 d0 0 vdd 0 sg13g2_buf_1
xdac ib_dac itail d4 d3 d2 d1 d0 vdd 0 dac
.ends

* three copies, each with the core's tail diode and on its own supply of 0.5 ohm, 1 nH and
* 200 pF, with its 10 uA reference ramping like the supply

* 1 us ramp
vsupply_fast supply_fast 0 pwl(0 0 1u {vdd})
rsupply_fast supply_fast supply_l_fast 0.5
lsupply_fast supply_l_fast vdd_fast 1n
cmatrix_fast vdd_fast 0 200p
ireference_fast 0 iref_fast pwl(0 0 1u 10u)
rreference_fast iref_fast 0 10meg
xtuning_fast iref_fast itail_fast vdd_fast tuning
vsense_fast itail_fast tail_fast 0
xtail_fast tail_fast tail_fast 0 0 sg13_lv_nmos w=16u l=4u ng=2

* 100 us ramp
vsupply_slow supply_slow 0 pwl(0 0 100u {vdd})
rsupply_slow supply_slow supply_l_slow 0.5
lsupply_slow supply_l_slow vdd_slow 1n
cmatrix_slow vdd_slow 0 200p
ireference_slow 0 iref_slow pwl(0 0 100u 10u)
rreference_slow iref_slow 0 10meg
xtuning_slow iref_slow itail_slow vdd_slow tuning
vsense_slow itail_slow tail_slow 0
xtail_slow tail_slow tail_slow 0 0 sg13_lv_nmos w=16u l=4u ng=2

* powered from the start, for the operating point
vsupply_steady supply_steady 0 dc {vdd}
rsupply_steady supply_steady supply_l_steady 0.5
lsupply_steady supply_l_steady vdd_steady 1n
cmatrix_steady vdd_steady 0 200p
ireference_steady 0 iref_steady dc 10u
rreference_steady iref_steady 0 10meg
xtuning_steady iref_steady itail_steady vdd_steady tuning
vsense_steady itail_steady tail_steady 0
xtail_steady tail_steady tail_steady 0 0 sg13_lv_nmos w=16u l=4u ng=2

* charge amplifiers at shaper codes 0 and 31, on the 1 us ramp and held until 16 us as in the
* calibration, beside copies powered from the start
.subckt shaper_tail iref vtn vdd level
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xcsa_diode ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_diode ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xbuffer code level vdd 0 sg13g2_buf_1
xdac ib_dac vtn code code code code code vdd 0 dac
xtail vtn vtn 0 0 sg13_lv_nmos w=16u l=4u ng=2
.ends

.subckt loaded_csa out iref hold vdd vmid vtn
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xdac_load ib_dac ib_dac vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_load ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xcsa in out pz hold ib_csa vdd 0 csa
cdetector in 0 2p
xchp out pz cap_cmim w=105.8u l=105.8u
xota_1 vmid pz pz vtn vdd 0 ota
xota_2 vmid pz pz vtn vdd 0 ota
.ends

vmid_fast vmid_fast 0 pwl(0 0 1u {vdd/2})
vhold_fast hold_fast_s 0 pwl(0 0 1u {vdd} 16u {vdd} 16.001u 0)
rhold_fast hold_fast_s hold_fast_a 50
xbuffer_hold_fast hold_fast hold_fast_a vdd_fast 0 sg13g2_buf_1
ireference_tail0_fast 0 iref_tail0_fast pwl(0 0 1u 10u)
rreference_tail0_fast iref_tail0_fast 0 10meg
xtail0_fast iref_tail0_fast vtn0_fast vdd_fast 0 shaper_tail
ireference_csa0_fast 0 iref_csa0_fast pwl(0 0 1u 10u)
rreference_csa0_fast iref_csa0_fast 0 10meg
xcsa0_fast out0_fast iref_csa0_fast hold_fast vdd_fast vmid_fast vtn0_fast loaded_csa
ireference_tail31_fast 0 iref_tail31_fast pwl(0 0 1u 10u)
rreference_tail31_fast iref_tail31_fast 0 10meg
xtail31_fast iref_tail31_fast vtn31_fast vdd_fast vdd_fast shaper_tail
ireference_csa31_fast 0 iref_csa31_fast pwl(0 0 1u 10u)
rreference_csa31_fast iref_csa31_fast 0 10meg
xcsa31_fast out31_fast iref_csa31_fast hold_fast vdd_fast vmid_fast vtn31_fast loaded_csa

vmid_steady vmid_steady 0 dc {vdd/2}
ireference_tail0_steady 0 iref_tail0_steady dc 10u
rreference_tail0_steady iref_tail0_steady 0 10meg
xtail0_steady iref_tail0_steady vtn0_steady vdd_steady 0 shaper_tail
ireference_csa0_steady 0 iref_csa0_steady dc 10u
rreference_csa0_steady iref_csa0_steady 0 10meg
xcsa0_steady out0_steady iref_csa0_steady 0 vdd_steady vmid_steady vtn0_steady loaded_csa
ireference_tail31_steady 0 iref_tail31_steady dc 10u
rreference_tail31_steady iref_tail31_steady 0 10meg
xtail31_steady iref_tail31_steady vtn31_steady vdd_steady vdd_steady shaper_tail
ireference_csa31_steady 0 iref_csa31_steady dc 10u
rreference_csa31_steady iref_csa31_steady 0 10meg
xcsa31_steady out31_steady iref_csa31_steady 0 vdd_steady vmid_steady vtn31_steady loaded_csa

.control
save i(vsense_fast) i(vsense_slow) i(vsense_steady) v(vdd_fast) v(vdd_slow) v(out0_fast) v(out31_fast) v(out0_steady) v(out31_steady)
tran 20n 121u

* judged 20 us after the end of each ramp
meas tran fast_current find i(vsense_fast) at=21u
meas tran slow_current find i(vsense_slow) at=120u
meas tran steady_early find i(vsense_steady) at=21u
meas tran steady_late find i(vsense_steady) at=120u
let bias_fast_pct = 100 * fast_current / steady_early
let bias_slow_pct = 100 * slow_current / steady_late
let bias_pct = bias_fast_pct
if abs(bias_slow_pct - 100) gt abs(bias_fast_pct - 100)
  let bias_pct = bias_slow_pct
end
let tail_ua = 1e6 * steady_late
print bias_pct bias_fast_pct bias_slow_pct tail_ua

* charge amplifier's output at the release of hold and 11.5 us later, against the powered copy
meas tran release0_fast find v(out0_fast) at=15.99u
meas tran release0_steady find v(out0_steady) at=15.99u
meas tran late0_fast find v(out0_fast) at=27.5u
meas tran late0_steady find v(out0_steady) at=27.5u
meas tran release31_fast find v(out31_fast) at=15.99u
meas tran release31_steady find v(out31_steady) at=15.99u
meas tran late31_fast find v(out31_fast) at=27.5u
meas tran late31_steady find v(out31_steady) at=27.5u
let csa_startup_code0_mv = 1000 * (release0_fast - release0_steady)
let csa_release_code0_mv = 1000 * (late0_fast - late0_steady)
let csa_startup_code31_mv = 1000 * (release31_fast - release31_steady)
let csa_release_code31_mv = 1000 * (late31_fast - late31_steady)
print csa_startup_code0_mv csa_release_code0_mv csa_startup_code31_mv csa_release_code31_mv
.endc
.end
