# Model shaper from its sections' measured response

## What was seen

The first model bench built the shaper's capacitances from the unit counts of the schematic (28,
20 and 10 units of 0.603 pF at tt), the extracted wiring on hp, lp1 and out, and the 100 fF
load. Its 4 fC peak was 35.90 mV against 38.14 mV for the transistor channel at the same code,
5.9 % low (model bench at tt, extracted core). A second cut fitted each section's magnitude
response instead, as a straight line in 1/ω² for the high-pass and a quadratic in f² for the
low-pass. Its result moved with the band of the fit, and Q came out between 0.76 and 0.84 for
bands between 0.1 and 2 MHz. The peak was 3.8 % high with the magnitude fit from 0.1 to 2 MHz,
and 3.8 % low with a fit of the real and imaginary parts of 1/H at low frequencies.

The replica's first trial, at the code that an ideal replica would reach, also left the model one
code below the transistor calibration at tt (15 against 16).

## Causes

The low-pass of the extracted core is not the ideal gm-C biquad of its unit counts. Its measured
Q at tt is 0.79 against 0.72 from the unit ratio, because of the excess phase of the OTA
mirrors and the 88 fF of wiring between lp1 and out, and the device capacitance on each node is
not in the extracted wiring. Above about 0.5 MHz its magnitude departs from any second-order
fit of the low frequencies by several percent, so a magnitude fit trades Q against the natural
frequency according to its band, and the pulse's shape, which sets the peak factor, follows Q.

The replica integrates about 12 % less than C_rep and the OTA's Gm predict (replica_gain 0.88
at tt), so the ideal prediction starts five codes low, and the replica's gain, measured there,
differs by up to 3 % at the code that the search reaches (0.875 at code 23 against 0.851 at
code 29 at ss_hot).

## Fix

Each section is fitted to its complex response from 10 kHz to 2 MHz in Levy's linear form,
weighted over six passes by the inverse of the previous denominator (Sanathanan and Koerner),
which gives the same natural frequency, Q and time constant for every band tried. The fitted
time constants are turned into capacitances referred to the OTA unit's Gm at the code of the
fit, so the model keeps the measured ratios at every code. The shaper is measured at the code
that the first trial predicts, and a second replica trial at that code gives the replica's gain
and the comparator's kick that the model uses.

With both changes the model bench gives a peak error of 1.133 % at tt, model code 16
(`signoff sim signoff/heightshaper.toml model --corner tt`, commit 49d4f75), and 1.34 to 1.54 %
at the other four corners with the same bench.
