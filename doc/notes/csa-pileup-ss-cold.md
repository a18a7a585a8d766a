# Pile-up at the charge amplifier's output at ss_cold

The channel bench's function figure at ss_cold is the 4 fC hit of the calibration run, which
comes 4 us after an 8 fC hit. It reads 28.2 mV, while the same hit alone at the same code reads
34.4 mV (channel bench, static 4 fC run, sign-off run of a clean clone of 1338d26). The row holds
(at least 20 mV), but the two should agree.

A static run of the channel at ss_cold and code 19, with 8 fC at 1 us and 4 fC at 5 us, gave
26.6 mV at out against 34.4 mV for the 4 fC hit alone (scratch run of `static_channel` from
benches/channel_run.py, on that run's ss_cold netlist). csa_out rose from its 0.341 V baseline
to 0.528 V for the two hits together (187 mV, where a linear amplifier with no decay would give
about 220 mV for 12 fC at the 4 fC hit's 73 mV), against 0.414 V for the 4 fC hit alone. The reset's decay at ss_cold is hundreds of
microseconds, so the 8 fC step is still almost whole when the 4 fC hit arrives, and the folded
output is in the part of its range where its gain falls. The csa bench's margin row (109 mV at
the peak of a single 8 fC hit at ss_cold) measures the distance to the ceiling, not the start
of compression.

At ss_hot the same pair reads 2.4 % low (33.2 against 34.0 mV), and at the other corners the two
agree within 0.2 %.

No row bounds pile-up, and the design was not changed. A lower csa_out operating point at the
slow corners, or a reset that drains faster after a hit, would give the pile-up more room. The
datasheet gives both figures.
