comparator decisions at 3 mV and offset from a slow ramp
.options method=gear reltol=1e-4
* common mode at v_thl, 61 of the divider's 151 units
.param cm={61/151*vdd}

* supply: 1 us ramp, package and grid as 0.5 ohm and 1 nH, 200 pF of matrix decoupling
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply supply_l 0.5
lsupply supply_l vdd 1n
cmatrix vdd 0 200p

* input difference: -3, +3, -3, +3 mV for three clocks each, then -4 to +4 mV at 0.5 mV/us
* levels change while clk is low, since a slow latch may still be deciding 1 ns after the edge
vcm cm_s 0 {cm}
vdiff diff 0 pwl(0 -3m 1.67u -3m 1.671u 3m 1.97u 3m 1.971u -3m 2.27u -3m 2.271u 3m 2.57u 3m
+ 2.571u -4m 3u -4m 19u 4m)
einp inp_s cm_s diff 0 0.5
einn inn_s cm_s diff 0 -0.5
* the taps' 58 kohm without their decoupling, so each level settles within a clock. the kickback is
* then larger than at the taps but equal on both inputs
rinp inp_s inp 58k
rinn inn_s inn 58k

* 10 MHz clock, 1 ns edges, through a kit buffer
vclock clk_s 0 pulse(0 {vdd} 1.3u 1n 1n 49n 100n)
xclock clk clk_s vdd 0 sg13g2_buf_2

xcomparator inp inn clk q vdd 0 comparator
xload q_load q vdd 0 sg13g2_buf_1

.control
save v(vdd) v(inp) v(inn) v(clk) v(q)
tran 0.2n 19.2u
let half = v(vdd)[length(v(vdd)) - 1] / 2

* decisions, sampled late in each clock after the third of each level
meas tran q_low1 find v(q) at=1.59u
meas tran q_high1 find v(q) at=1.89u
meas tran q_low2 find v(q) at=2.19u
meas tran q_high2 find v(q) at=2.49u
let resolves_3mv = (q_low1 lt half) * (q_high1 gt half) * (q_low2 lt half) * (q_high2 gt half)

* delay from the clk rise at the pin to q, at 3 mV of overdrive
meas tran t_clk_rise when v(clk)=$&half rise=5
meas tran t_q_rise when v(q)=$&half rise=1 from=1.6u
meas tran t_clk_fall_edge when v(clk)=$&half rise=8
meas tran t_q_fall when v(q)=$&half fall=1 from=1.9u
let cmp_delay_ns = 1e9 * max(t_q_rise - t_clk_rise, t_q_fall - t_clk_fall_edge)

* offset: input difference at the pins just before the clk rise that first gives q high
meas tran t_flip when v(q)=$&half rise=1 from=3u
meas tran t_edge when v(clk)=$&half rise=last to=$&t_flip
let t_before = t_edge - 1n
meas tran inp_at_edge find v(inp) at=$&t_before
meas tran inn_at_edge find v(inn) at=$&t_before
* the first high decision comes up to one clock (0.05 mV of ramp) after the offset is crossed,
* so half of that is taken off
let cmp_offset_mv = 1000 * (inp_at_edge - inn_at_edge) - 0.025
print resolves_3mv cmp_delay_ns cmp_offset_mv
.endc
.end
