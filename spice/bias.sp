.subckt bias iref ib_csa ib_dac ib_buf vdd vss

* reference diode, self-biased cascode
* the wide cascode leaves the unit about 0.25 V of drain, deep in saturation
xref_casc iref iref ref_mid vss sg13_lv_nmos w=96u l=2u ng=12
* long unit for mirror accuracy, moderate inversion at 10 uA
xref ref_mid iref vss vss sg13_lv_nmos w=6u l=6u ng=1

* csa sink, 10 uA
xcsa_casc ib_csa iref csa_mid vss sg13_lv_nmos w=96u l=2u ng=12
xcsa csa_mid iref vss vss sg13_lv_nmos w=6u l=6u ng=1

* dac sink, 10 uA
xdac_casc ib_dac iref dac_mid vss sg13_lv_nmos w=96u l=2u ng=12
xdac dac_mid iref vss vss sg13_lv_nmos w=6u l=6u ng=1

* replica buffer sink, 5 uA
* two units in series give exactly half, a narrower unit would not
xbuf_casc ib_buf iref buf_mid vss sg13_lv_nmos w=48u l=2u ng=6
xbuf_upper buf_mid iref buf_low vss sg13_lv_nmos w=6u l=6u ng=1
xbuf_lower buf_low iref vss vss sg13_lv_nmos w=6u l=6u ng=1
.ends
