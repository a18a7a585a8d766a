heightshaper channel: power-up, calibration, then a 4 fC hit
.include $ROOT/spice/shaper.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/channel.sp
.include $ROOT/benches/sources.inc
.include $ROOT/benches/logic.inc

.param powered=0 clocked=1 t_release=6u t_hit=18u charge=4f
.options method=gear reltol=1e-4

xchannel in out vmid iref clk rst_n done code4 code3 code2 code1 code0
+ clk_l rst_l cmp_l done_l hold_l compare_l strobe_l rep_reset_l chop_l c4_l c3_l c2_l c1_l c0_l vdd 0 channel

* detector: 2 pF, electrons collected as a 2 ns current pulse
cdetector in 0 2p
idetector in 0 pwl(0 0 {t_hit} 0 {t_hit+0.5n} {charge/1.5n} {t_hit+1.5n} {charge/1.5n} {t_hit+2n} 0)
cload out 0 100f

.control
save v(out) v(done) v(rst_n) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply) v(vdd)
tran 2n 20.5u
let half = v(vdd)[length(v(vdd))-1] / 2
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let cal_cycles = (t_done - t_release) / 100n

meas tran c4 find v(code4) at=17u
meas tran c3 find v(code3) at=17u
meas tran c2 find v(code2) at=17u
meas tran c1 find v(code1) at=17u
meas tran c0 find v(code0) at=17u
let code = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)

meas tran baseline avg v(out) from=17.6u to=18u
meas tran top max v(out) from=18u to=20u
meas tran t_top max_at v(out) from=18u to=20u
let peak_mv = (top - baseline) * 1000
let peaking_ns = (t_top - 18.001u) * 1e9

meas tran supply_current avg i(vsupply) from=16.6u to=17.6u
meas tran supply_volts avg v(vdd) from=16.6u to=17.6u
let power_mw = -supply_current * supply_volts * 1000

print cal_cycles code peak_mv peaking_ns power_mw
.endc
.end
