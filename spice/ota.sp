.subckt ota inp inn out vtn vdd vss

* attenuator
xatt_p a1 inp tail_att vss sg13_lv_nmos w=2u l=2u ng=1 $ gm/Id 11, strong enough for the attenuation yet leaves 0.1 V of tail at ss cold
xatt_n a2 inn tail_att vss sg13_lv_nmos w=2u l=2u ng=1 $ matched to xatt_p
xload_p a1 a1 vdd vdd sg13_lv_pmos w=20u l=1u ng=2 $ beta about 4 times the pair's, gives attenuation near 0.55
xload_n a2 a2 vdd vdd sg13_lv_pmos w=20u l=1u ng=2 $ matched to xload_p, short L keeps the a2 pole above 30 MHz
xtail_att tail_att vtn vss vss sg13_lv_nmos w=16u l=4u ng=2 $ 1:1 with the core diode, 64 um2 for mirror matching

* core pair
xcore_l left a1 tail_core vss sg13_lv_nmos w=3u l=2.4u ng=1 $ gm/Id 12 at 4 uA, sets Gm 26.3 uS with the attenuation
xcore_r right a2 tail_core vss sg13_lv_nmos w=3u l=2.4u ng=1 $ matched to xcore_l
xtail_core tail_core vtn vss vss sg13_lv_nmos w=16u l=4u ng=2 $ 1:1 with the core diode, this tail sets Gm
xdiode_l left_top left vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2 $ gm/Id 14, mirror pole near 55 MHz keeps the low-pass tracking the replica, core pair 125 mV above saturation at ss_hot
xcasc_l left vcp left_top vdd sg13_lv_pmos w=32u l=1u ng=4 $ gives the diode the same drain voltage as the output sources, so the mirror stays 1:1 when they leave saturation
xdiode_r right_top right vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2 $ matched to xdiode_l
xcasc_r right vcp right_top vdd sg13_lv_pmos w=32u l=1u ng=4 $ matched to xcasc_l

* output mirrors
xsource_out source_out right vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2 $ 1:1 of xdiode_r
xcasc_out out vcp source_out vdd sg13_lv_pmos w=32u l=1u ng=4 $ wide for low Vdsat, saturated up to 0.75 V of output at ss_hot and code 31
xsource_mirror source_mirror left vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2 $ 1:1 of xdiode_l
xcasc_mirror mirror vcp source_mirror vdd sg13_lv_pmos w=32u l=1u ng=4 $ same drain voltage as xsource_out for zero systematic offset
xcasc_diode mirror vcn sink_diode vss sg13_lv_nmos w=32u l=2u ng=4 $ matched to xcasc_sink
xsink_diode sink_diode mirror vss vss sg13_lv_nmos w=2.4u l=2.4u ng=1 $ gm/Id 12 for noise, small gate keeps the mirror pole near 60 MHz
xcasc_sink out vcn sink_out vss sg13_lv_nmos w=32u l=2u ng=4 $ weak inversion for gain, output reaches 0.35 V
xsink_out sink_out mirror vss vss sg13_lv_nmos w=2.4u l=2.4u ng=1 $ 1:1 of xsink_diode

* cascode bias
xbias_n vcp vtn vss vss sg13_lv_nmos w=2u l=4u ng=1 $ about 1 uA, tracks the tail code
xbias_p vcp vcp vdd vdd sg13_lv_pmos w=2.6u l=4u ng=1 $ vcp 0.61 V below vdd at ss_hot, so the cascodes keep saturation near the top of the replica's swing
xbias_mirror vcn vcp vdd vdd sg13_lv_pmos w=2.6u l=4u ng=1 $ 1:1 of xbias_p
xbias_diode vcn vcn vss vss sg13_lv_nmos w=1u l=8u ng=1 $ vcn 0.52 V at ss_hot and code 31, so the sink cascode holds down to about 0.4 V of output
.ends
