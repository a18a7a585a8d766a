replica: one calibration trial with an offset of 0 and +-5 mV at the chopped ota's input
.include $ROOT/spice/replica.sp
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

* tail current and buffer bias
itail vdd vtn 8u
xdiode vtn vtn 0 0 sg13_lv_nmos w=16u l=4u ng=2
ibuf ibuf 0 5u

* sequence: start-up reset, dummy trial, 200 ns reset, measured trial
vreset_l reset_l 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 3.2u 0 3.201u {vdd} 3.4u {vdd} 3.401u 0)
vchop_l chop_l 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.1u {vdd} 3.101u 0 4.2u 0 4.201u {vdd} 5u {vdd} 5.001u 0)
vstrobe_l strobe_l 0 pwl(0 0 3.1u 0 3.101u {vdd} 3.2u {vdd} 3.201u 0 5u 0 5.001u {vdd} 5.1u {vdd} 5.101u 0)
xbuf_reset rep_reset reset_l vdd 0 sg13g2_buf_1
xbuf_chop chop chop_l vdd 0 sg13g2_buf_1
xbuf_strobe strobe strobe_l vdd 0 sg13g2_buf_1

xreplica v_hi v_lo v_int ibuf vtn rep_reset chop strobe plate_b vdd 0 replica

* the comparator on plate b and v_thl, its clock held low
vthl_source thl_s 0 {60/151*vdd}
rthl thl_s v_thl 58k
xc_thl v_thl 0 cap_cmim w=82u l=82u
xbuf_compare compare 0 vdd 0 sg13g2_buf_2
xcomparator plate_b v_thl compare q vdd 0 comparator

.control
save v(plate_b) v(v_int) v(v_hi) v(v_lo) v(xreplica.plate_a) v(xreplica.v_ret) v(xreplica.ota_out) v(xreplica.xota3.tail_att) v(vtn)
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
setplot tran1
print crep_start_mv integrated_ratio tail_mv vret_error_mv out_min_v out_max_v
setplot tran3
print fc_shift_pct
.endc
.end
