bias and dac start-up after a 1 us and a 100 us supply ramp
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
