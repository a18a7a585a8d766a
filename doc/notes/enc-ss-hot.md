# ENC at ss_hot and the feedback capacitor

With the two-unit shaper sections and a 60 fF feedback capacitor, the channel bench gave 256.7 e
at ss_hot (256.2 e from .noise, 14.9 e from the counter) against the limit of 250 e, and 198.3 e
at tt (sign-off run of a clean clone of commit f2a461b). The calibration ends at code 31 there,
and codes 29 to 30 gave 253 to 255 e, so the code was not the cause. At ss_hot the shaper gave
63 % of the noise power at out and the charge amplifier 37 %.

The shaper's noise at out is fixed by its capacitors, while its share referred to the input
scales with the feedback capacitor, which sets the step at csa_out. At 50 fF the step is 20 %
larger, and ENC fell to 231.7 e at ss_hot and 180.2 e at tt (sign-off run of a clean clone of
commit 04eb147). The 4 fC peak rose from 32.1 to 38.1 mV at tt and reaches 43.0 mV at ff_cold,
inside both main-function rows. The charge amplifier keeps 109 mV of margin to its ceiling at
8 fC at ss_cold and 86 mV at the ss, 1.08 V, -20 C crossing with the fast passives.
