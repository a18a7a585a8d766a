dac transfer over all 32 codes
.options method=gear reltol=1e-4

* supply and reference
vsupply vdd 0 {vdd}
ireference 0 iref 10u
rreference iref 0 10meg

* bias with its other outputs on pmos diodes like those of their blocks
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xcsa_diode ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_diode ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* code levels through kit buffers
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
xbuffer4 d4 bit4 vdd 0 sg13g2_buf_1
xbuffer3 d3 bit3 vdd 0 sg13g2_buf_1
xbuffer2 d2 bit2 vdd 0 sg13g2_buf_1
xbuffer1 d1 bit1 vdd 0 sg13g2_buf_1
xbuffer0 d0 bit0 vdd 0 sg13g2_buf_1

xdac ib_dac itail d4 d3 d2 d1 d0 vdd 0 dac

* the core's tail diode, as drawn in spice/core.sp
vsense itail load 0
xload load load 0 0 sg13_lv_nmos w=16u l=4u ng=2

.control
* results live in the const plot, each operating point is dropped after use
op
let level = v(vdd)
set last = $curplot
setplot const
let level = {$last}.level
destroy $last
let current = vector(32)
let pin = vector(32)
let code = 0
while code lt 32
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * b4
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alter vbit4 dc = b4 * level
  alter vbit3 dc = b3 * level
  alter vbit2 dc = b2 * level
  alter vbit1 dc = b1 * level
  alter vbit0 dc = b0 * level
  op
  set last = $curplot
  setplot const
  let current[code] = {$last}.vsense#branch
  let pin[code] = {$last}.v(itail)
  destroy $last
  let code = code + 1
end

let steps = vector(31)
let k = 0
while k lt 31
  let steps[k] = 100 * (current[k + 1] / current[k] - 1)
  let k = k + 1
end

let dac_min_ua = 1e6 * current[0]
let dac_max_ua = 1e6 * current[31]
let dac_mid_ua = 1e6 * current[16]
let dac_ratio = current[31] / current[0]
let dac_step_max_pct = vecmax(steps)
let dac_step_min_pct = vecmin(steps)
let pin_min_v = vecmin(pin)
let pin_max_v = vecmax(pin)
print current steps
print dac_min_ua dac_max_ua dac_mid_ua dac_ratio dac_step_max_pct dac_step_min_pct pin_min_v pin_max_v
.endc
.end
