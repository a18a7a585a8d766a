# CSA reset resistance low at ff_hot

The first reset-gate replica gave R_f of 19 Mohm at ff_hot against about 140 Mohm at tt, far
below the 100 Mohm lower limit.

Cause: the replica is a diode-connected NMOS (W/L = 60, L = 1 um) at about 50 nA. At ff_hot the
threshold of this long device is so low that its gate-source voltage, and hence its drain-source
voltage, came out near 6 mV. It was not in saturation (4 UT is about 120 mV there), so it needed
five times the forward current for its bias current, and the reset device that copies its gate
voltage conducted five times more than intended.

Fix: the replica's drain now drives its gate through an NMOS level shift (source follower with a
1 uA sink), so its drain sits a threshold above its gate at every corner. A 0.5 pF capacitor on
the drain compensates this small loop. The gate node is now low impedance, so the ramp capacitor
was raised to 2 pF to keep the release at about 0.5 us per time constant. The reset was also
widened from 0.15 um to 1 um, because the narrow device's conductance ratio to the replica
spread over 530 to 3400 between corners, against 157 to 194 for 1.5 um.

After the fix R_f is 397 Mohm at tt, 741 and 801 Mohm at ss_cold and ss_hot, 122 Mohm at ff_cold
and 63 Mohm at ff_hot. At ff_hot the remaining deficit comes from about 0.85 nA of gate leakage
into the input node, which leaves 53 mV across the reset device and moves it off its zero-bias
point.
