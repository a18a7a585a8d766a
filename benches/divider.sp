divider taps after a 1 us supply ramp
.options method=gear reltol=1e-4

* supply: 1 us ramp, package and grid as 0.5 ohm and 1 nH, 200 pF of matrix decoupling
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply supply_l 0.5
lsupply supply_l vdd 1n
cmatrix vdd 0 200p

vsense vdd divider_vdd 0
xdivider v_hi v_lo v_int v_thl divider_vdd 0 divider

* loads: replica inputs and plate, comparator input
cload_hi v_hi 0 50f
cload_lo v_lo 0 50f
cload_int v_int 0 100f
cload_thl v_thl 0 500f

.control
save v(vdd) v(v_hi) v(v_lo) v(v_int) v(v_thl) i(vsense)
tran 10n 61u
let step = v(v_hi) - v(v_lo)
let span = v(v_int) - v(v_thl)
let last = length(step) - 1
let step_error = abs(step / step[last] - 1)
let span_error = abs(span / span[last] - 1)

* last sample outside 0.1 % of the final value
let late = 0
let k = 0
while k le last
  if step_error[k] gt 1e-3
    let late = k
  end
  if span_error[k] gt 1e-3
    let late = k
  end
  let k = k + 1
end

let settle_us = (time[late] - 1u) * 1e6
let ratio_step = step[last] / v(vdd)[last]
let ratio_int = span[last] / step[last]
let divider_ua = i(vsense)[last] * 1e6
let divider_uw = divider_ua * v(vdd)[last]
print ratio_step ratio_int settle_us divider_ua divider_uw
.endc
.end
