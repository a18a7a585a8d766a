# Recovery diode's well and the channel's supply rejection

The whole channel's supply rejection was 19.7 dB at ss_hot and 19.8 dB at ff_hot against the
project's own row of at least 20 dB (channel bench, sign-off run of a clean clone of commit
f2a461b). The PMOS recovery diode from csa_out to the input had its n-well on vdd, and the well's
junctions to both terminals carried vdd ripple into the input, where the noise gain of the
charge amplifier applies. Without the diode the figure was 22.1 and 22.7 dB.

The well is now fed from vdd through 2 Mohm of rhigh and held by 2 pF of cap_cmim to vss, a
corner near 40 kHz, which keeps its DC level and so its body effect. The rejection is 20.7 dB at
ss_hot and 21.3 dB at ff_hot (sign-off run of a clean clone of commit 04eb147). Tying the well to
csa_out instead let the diode conduct within the 8 fC range at ff_hot.
