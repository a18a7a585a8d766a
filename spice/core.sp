.subckt core csa_out pz out vmid itail v_hi v_lo v_int ibuf rep_reset chop strobe plate_b vdd vss

* tail reference, same unit as every ota tail
xdiode itail itail vss vss sg13_lv_nmos w=16u l=4u ng=2 $ same unit as every ota tail for 1:1 mirrors

xshaper csa_out pz out vmid itail vdd vss shaper
xreplica v_hi v_lo v_int ibuf itail rep_reset chop strobe plate_b vdd vss replica
.ends
