replica: calibration search on the chopped ota, offset trials and tracking against the shaper
.include $ROOT/spice/replica.sp
.include $ROOT/spice/shaper.sp
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* divider taps at their source impedance
vhi_source hi_s 0 {78/151*vdd}
rhi hi_s v_hi 58k
xc_hi v_hi 0 cap_cmim w=82u l=82u
vlo_source lo_s 0 {73/151*vdd}
rlo lo_s v_lo 58k
xc_lo v_lo 0 cap_cmim w=82u l=82u
vint_source int_s 0 {91/151*vdd}
rint int_s v_int 58k
xc_int v_int 0 cap_cmim w=82u l=82u

* bias block from a 10 uA reference, dac code through kit buffers, the core's tail diode
ireference 0 iref 10u
rreference iref 0 10meg
xbias iref ib_csa ibias ibuf vdd 0 bias
xcsa_load ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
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
xdac ibias vtn d4 d3 d2 d1 d0 vdd 0 dac
xdiode vtn vtn 0 0 sg13_lv_nmos w=16u l=4u ng=2
cwire_vtn vtn 0 20f

* sequence: start-up reset, dummy trial, 200 ns reset, measured trial
vreset_l reset_l 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 3.2u 0 3.201u {vdd} 3.4u {vdd} 3.401u 0)
vchop_l chop_l 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.1u {vdd} 3.101u 0 4.2u 0 4.201u {vdd} 5u {vdd} 5.001u 0)
vstrobe_l strobe_l 0 pwl(0 0 3.1u 0 3.101u {vdd} 3.2u {vdd} 3.201u 0 5u 0 5.001u {vdd} 5.1u {vdd} 5.101u 0)
xbuf_reset rep_reset reset_l vdd 0 sg13g2_buf_1
xbuf_chop chop chop_l vdd 0 sg13g2_buf_1
xbuf_strobe strobe strobe_l vdd 0 sg13g2_buf_1

xreplica v_hi v_lo v_int ibuf vtn rep_reset chop strobe plate_b vdd 0 replica

* the comparator on plate b and v_thl, its clock held low
vthl_source thl_s 0 {61/151*vdd}
rthl thl_s v_thl 58k
xc_thl v_thl 0 cap_cmim w=82u l=82u
xbuf_compare compare 0 vdd 0 sg13g2_buf_2
xcomparator plate_b v_thl compare q vdd 0 comparator

* the shaper on the same tail line, driven at csa_out for its low-pass cutoff
vmid_source vmid_s 0 {vdd/2}
rmid vmid_s vmid 10k
xc_mid vmid 0 cap_cmim w=82u l=82u
vdrive drive 0 dc {vdd/2} ac 1
xr_drive drive csa_out 0 rppd w=1u l=6u b=0
xshaper csa_out hp out vmid vtn vdd 0 shaper
cload out 0 100f

.control
save v(vdd) v(out) v(hp) v(plate_b) v(v_int) v(v_hi) v(v_lo) v(xreplica.plate_a) v(xreplica.v_ret) v(xreplica.ota_out) v(xreplica.xota3.tail_att) v(vtn)
op
let level = v(vdd)
set last = $curplot
setplot const
let level = {$last}.level
destroy $last

* search as the calibration logic does it: a bit is kept while the integrated ratio falls short.
* the comparator's clock is held here, so the target is the ratio at which the channel's search
* stops (30/5 of the divider plus the comparator's charge on plate b). the divider's ratio is set
* for the drawn core, whose plate wiring this schematic lacks, so the cutoff reached here is about
* 3 % below the extracted core's
setplot const
let target = 6.15
let code = 0
let ratios = vector(32)
foreach bit 16 8 4 2 1
  let trial = code + $bit
  let b4 = floor(trial / 16)
  let b3 = floor(trial / 8) - 2 * b4
  let b2 = floor(trial / 4) - 2 * floor(trial / 8)
  let b1 = floor(trial / 2) - 2 * floor(trial / 4)
  let b0 = trial - 2 * floor(trial / 2)
  alter vbit4 dc = b4 * level
  alter vbit3 dc = b3 * level
  alter vbit2 dc = b2 * level
  alter vbit1 dc = b1 * level
  alter vbit0 dc = b0 * level
  tran 1n 5.2u
  meas tran int_tap find v(v_int) at=5.09u
  meas tran final find v(plate_b) at=5.09u
  meas tran step_hi avg v(v_hi) from=3.4u to=5u
  meas tran step_lo avg v(v_lo) from=3.4u to=5u
  let ratio = (int_tap - final)/(step_hi - step_lo)
  set last = $curplot
  setplot const
  let ratios[trial] = {$last}.ratio
  if ratios[trial] lt target
    let code = trial
  end
  destroy $last
end

* the trial at the code found, with the operating figures of the replica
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
tran 1n 5.2u
meas tran start_a find v(xreplica.plate_a) at=3.399u
meas tran start_b find v(plate_b) at=3.399u
meas tran step_hi avg v(v_hi) from=3.4u to=5u
meas tran step_lo avg v(v_lo) from=3.4u to=5u
meas tran int_tap find v(v_int) at=5.09u
meas tran final find v(plate_b) at=5.09u
meas tran tail avg v(xreplica.xota3.tail_att) from=3.45u to=5u
meas tran ret avg v(xreplica.v_ret) from=3.45u to=5u
meas tran int_avg avg v(v_int) from=3.45u to=5u
meas tran out_min min v(xreplica.ota_out) from=3.45u to=5u
meas tran out_max max v(xreplica.ota_out) from=3.45u to=5u
let crep_start_mv = (start_a - start_b)*1000
let integrated = int_tap - final
let integrated_ratio = integrated/(step_hi - step_lo)
let tail_mv = tail*1000
let vret_error_mv = (ret - int_avg)*1000
let out_min_v = out_min
let out_max_v = out_max
set base = "$&integrated"
set ratio_found = "$&integrated_ratio"
print crep_start_mv integrated_ratio tail_mv vret_error_mv out_min_v out_max_v

* offset as a threshold shift of the chopped ota's positive input device
alter @n.xreplica.xota3.xatt_p.nsg13_lv_nmos[delvto] = 5m
tran 1n 5.2u
meas tran int_tap find v(v_int) at=5.09u
meas tran final find v(plate_b) at=5.09u
let integrated = int_tap - final
set plus = "$&integrated"

alter @n.xreplica.xota3.xatt_p.nsg13_lv_nmos[delvto] = -5m
tran 1n 5.2u
meas tran int_tap find v(v_int) at=5.09u
meas tran final find v(plate_b) at=5.09u
let integrated = int_tap - final
set minus = "$&integrated"

let shift_plus = abs($plus/$base - 1)*100
let shift_minus = abs($minus/$base - 1)*100
let fc_shift_pct = shift_plus
if shift_minus gt shift_plus
  let fc_shift_pct = shift_minus
end
print fc_shift_pct
alter @n.xreplica.xota3.xatt_p.nsg13_lv_nmos[delvto] = 0

* shaper low-pass at the code found
ac dec 100 100k 10meg
let gain_db = db(mag(v(out)/v(hp)))
meas ac gain_dc find gain_db at=100k
let gain_cut = gain_dc - 3.0103
meas ac cutoff when gain_db=gain_cut fall=1
let fc_mhz = cutoff/1e6
set fc_found = "$&fc_mhz"

* tracking: the cutoff that a search with a continuous code would reach, from the replica's ratio
* and the shaper's cutoff at the same code, against 1.0 MHz
let calibrated_code = $&const.code
let fc_cal_mhz = $fc_found
let tracking_pct = 100*($fc_found*const.target/$ratio_found - 1)
let replica_ratio_per_mhz = $ratio_found/$fc_found
print calibrated_code fc_cal_mhz tracking_pct replica_ratio_per_mhz
.endc
.end
