# CSA loop gain lost in the folding source

The first folded cascode gave an open-loop gain of about 200 and a loop gain of about 3, so the
8 fC step at the CSA output was 141 mV instead of 200 mV (csa bench, tt).

Cause: two devices set the output resistance far lower than intended. The NMOS current sink at
the folded output had 6 uS of output conductance at 17 uA, at any length from 2 um to 8 um, because
the kit's lv NMOS has an Early voltage near 3 V. The PMOS folding source sat at 104 mV source-drain
voltage, just below its saturation voltage, with 224 uS of output conductance, so the cascode had
only 4 kohm at its source.

Fix: the sink is cascoded (cascode gate from a weak diode), and the folding source now runs at
about 180 mV source-drain voltage at tt (150 mV at ss_cold). This costs headroom: the folded
output clips near vdd - 0.25 V, not vdd - 0.15 V, and at ss_cold the cascode keeps only 98 mV of
source-drain voltage at the 8 fC peak. The loop
gain at 100 kHz is now 24 to 29 dB at tt, ss and ff_cold, and 14 dB at ff_hot, where the amplifier
node sits at 0.27 V and the sink cascode is near triode. The charge gain is still 7 to 13% below
Q/Cf. Gain boosting of the PMOS cascode is the next step.
