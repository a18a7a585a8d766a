replica_buffer: loop gain of the replica's return buffer with C_rep on its output
.include $ROOT/spice/replica.sp
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* bias and taps from their own blocks
ireference 0 iref 10u
rreference iref 0 10meg
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
vcsa_sink ib_csa vdd 0
vdac_sink ib_dac vdd 0
xdivider v_hi v_lo v_int v_thl vdd 0 divider

* loop opened at the feedback gate, closed for dc by a large inductor
xbuffer v_int feedback v_ret ib_buf vdd 0 replica_buffer
lbreak v_ret feedback 1g
cinject feedback drive 1
vprobe drive 0 dc 0 ac 1

* load while a plate returns: the return switch into C_rep, whose far plate is on the ota output
xreturn v_ret plate vdd 0 vdd 0 replica_switch
xc_rep1 plate 0 cap_cmim w=20u l=20u
xc_rep2 plate 0 cap_cmim w=20u l=20u
xc_rep3 plate 0 cap_cmim w=20u l=20u
xc_rep4 plate 0 cap_cmim w=20u l=20u
xc_rep5 plate 0 cap_cmim w=20u l=20u
xc_rep6 plate 0 cap_cmim w=20u l=20u
xc_rep7 plate 0 cap_cmim w=20u l=20u
xc_rep8 plate 0 cap_cmim w=20u l=20u
xc_rep9 plate 0 cap_cmim w=20u l=20u
xc_rep10 plate 0 cap_cmim w=20u l=20u

.control
op
let ret_error_mv = 1000 * (v(v_ret) - v(v_int))
print ret_error_mv
ac dec 50 1k 1g
let loop = -v(v_ret) / v(feedback)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_deg at=crossover
meas ac dc_gain_db find loop_db at=1k
let buffer_pm_deg = 180 + phase
let crossover_mhz = crossover / 1e6
print buffer_pm_deg crossover_mhz dc_gain_db
.endc
.end
