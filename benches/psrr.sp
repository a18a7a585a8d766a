heightshaper psrr: supply and signal gains of the core at 1 MHz
.include $ROOT/spice/shaper.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/core.sp
.include $ROOT/benches/sources.inc

.param powered=1 clocked=0 t_release=0
.options method=gear reltol=1e-4

* core at mid code with the replica in reset, as after calibration
xcore csa_out out vmid itail v_hi v_lo v_int ib_buf rep_reset chop strobe plate_b vdd 0 core
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xdac ib_dac itail code4 code3 code2 code1 code0 vdd 0 dac
xdivider v_hi v_lo v_int v_thl vdd 0 divider
xcomparator plate_b v_thl compare cmp vdd 0 comparator
xbuffer_reset rep_reset vdd vdd 0 sg13g2_buf_1
xbuffer_chop chop 0 vdd 0 sg13g2_buf_1
xbuffer_strobe strobe 0 vdd 0 sg13g2_buf_1
xbuffer_compare compare 0 vdd 0 sg13g2_buf_2
xbuffer_code4 code4 vdd vdd 0 sg13g2_buf_1
xbuffer_code3 code3 0 vdd 0 sg13g2_buf_1
xbuffer_code2 code2 0 vdd 0 sg13g2_buf_1
xbuffer_code1 code1 0 vdd 0 sg13g2_buf_1
xbuffer_code0 code0 0 vdd 0 sg13g2_buf_1
* the charge amplifier's bias diode, and its output as a stand-in: the dc level of csa_out at tt
* through the follower's output resistance
xcsa_diode ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
vsignal signal 0 dc 0.23 ac 0
rsignal signal csa_out 2k
cload out 0 100f

.control
alter vsupply acmag=1
ac lin 1 1meg 1meg
let supply_gain = mag(v(out))
alter vsupply acmag=0
alter vsignal acmag=1
ac lin 1 1meg 1meg
let signal_gain = mag(v(out))
let supply_gain = ac1.supply_gain
let rejection_db = 20 * log10(signal_gain / supply_gain)
print signal_gain
print supply_gain
print rejection_db
.endc
.end
