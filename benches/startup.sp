bias and dac start-up after a 1 us and a 100 us supply ramp
.options method=gear reltol=1e-4

* three copies of bias, dac at code 16 and a core tail diode stand-in, each on its own supply
* of 0.5 ohm, 1 nH and 200 pF, with its 10 uA reference ramping like the supply

* 1 us ramp
vsupply_fast supply_fast 0 pwl(0 0 1u {vdd})
rsupply_fast supply_fast supply_l_fast 0.5
lsupply_fast supply_l_fast vdd_fast 1n
cmatrix_fast vdd_fast 0 200p
ireference_fast 0 iref_fast pwl(0 0 1u 10u)
rreference_fast iref_fast 0 10meg
xbias_fast iref_fast ib_csa_fast ib_dac_fast ib_buf_fast vdd_fast 0 bias
xcsa_diode_fast ib_csa_fast ib_csa_fast vdd_fast vdd_fast sg13_lv_pmos w=16u l=2u ng=2
xbuf_diode_fast ib_buf_fast ib_buf_fast vdd_fast vdd_fast sg13_lv_pmos w=8u l=2u ng=1
xbuffer4_fast d4_fast vdd_fast vdd_fast 0 sg13g2_buf_1
xbuffer3_fast d3_fast 0 vdd_fast 0 sg13g2_buf_1
xbuffer2_fast d2_fast 0 vdd_fast 0 sg13g2_buf_1
xbuffer1_fast d1_fast 0 vdd_fast 0 sg13g2_buf_1
xbuffer0_fast d0_fast 0 vdd_fast 0 sg13g2_buf_1
xdac_fast ib_dac_fast itail_fast d4_fast d3_fast d2_fast d1_fast d0_fast vdd_fast 0 dac
vsense_fast itail_fast tail_fast 0
xtail_fast tail_fast tail_fast 0 0 sg13_lv_nmos w=2u l=2u ng=1

* 100 us ramp
vsupply_slow supply_slow 0 pwl(0 0 100u {vdd})
rsupply_slow supply_slow supply_l_slow 0.5
lsupply_slow supply_l_slow vdd_slow 1n
cmatrix_slow vdd_slow 0 200p
ireference_slow 0 iref_slow pwl(0 0 100u 10u)
rreference_slow iref_slow 0 10meg
xbias_slow iref_slow ib_csa_slow ib_dac_slow ib_buf_slow vdd_slow 0 bias
xcsa_diode_slow ib_csa_slow ib_csa_slow vdd_slow vdd_slow sg13_lv_pmos w=16u l=2u ng=2
xbuf_diode_slow ib_buf_slow ib_buf_slow vdd_slow vdd_slow sg13_lv_pmos w=8u l=2u ng=1
xbuffer4_slow d4_slow vdd_slow vdd_slow 0 sg13g2_buf_1
xbuffer3_slow d3_slow 0 vdd_slow 0 sg13g2_buf_1
xbuffer2_slow d2_slow 0 vdd_slow 0 sg13g2_buf_1
xbuffer1_slow d1_slow 0 vdd_slow 0 sg13g2_buf_1
xbuffer0_slow d0_slow 0 vdd_slow 0 sg13g2_buf_1
xdac_slow ib_dac_slow itail_slow d4_slow d3_slow d2_slow d1_slow d0_slow vdd_slow 0 dac
vsense_slow itail_slow tail_slow 0
xtail_slow tail_slow tail_slow 0 0 sg13_lv_nmos w=2u l=2u ng=1

* powered from the start, for the operating point
vsupply_steady supply_steady 0 dc {vdd}
rsupply_steady supply_steady supply_l_steady 0.5
lsupply_steady supply_l_steady vdd_steady 1n
cmatrix_steady vdd_steady 0 200p
ireference_steady 0 iref_steady dc 10u
rreference_steady iref_steady 0 10meg
xbias_steady iref_steady ib_csa_steady ib_dac_steady ib_buf_steady vdd_steady 0 bias
xcsa_diode_steady ib_csa_steady ib_csa_steady vdd_steady vdd_steady sg13_lv_pmos w=16u l=2u ng=2
xbuf_diode_steady ib_buf_steady ib_buf_steady vdd_steady vdd_steady sg13_lv_pmos w=8u l=2u ng=1
xbuffer4_steady d4_steady vdd_steady vdd_steady 0 sg13g2_buf_1
xbuffer3_steady d3_steady 0 vdd_steady 0 sg13g2_buf_1
xbuffer2_steady d2_steady 0 vdd_steady 0 sg13g2_buf_1
xbuffer1_steady d1_steady 0 vdd_steady 0 sg13g2_buf_1
xbuffer0_steady d0_steady 0 vdd_steady 0 sg13g2_buf_1
xdac_steady ib_dac_steady itail_steady d4_steady d3_steady d2_steady d1_steady d0_steady vdd_steady 0 dac
vsense_steady itail_steady tail_steady 0
xtail_steady tail_steady tail_steady 0 0 sg13_lv_nmos w=2u l=2u ng=1

.control
save i(vsense_fast) i(vsense_slow) i(vsense_steady) v(vdd_fast) v(vdd_slow)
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
.endc
.end
