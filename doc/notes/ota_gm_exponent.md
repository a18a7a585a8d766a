# OTA Gm exponent

Gm of the attenuated OTA grows as I^0.49 over tails of 4 to 16 uA at tt, ss_hot and ff_cold, not as I^0.6. The core pair alone runs at gm/Id 12 to 13 and follows about I^0.6, but the attenuation sqrt(beta_n/beta_p) holds only in strong inversion. The PMOS loads (gm/Id 20) sit deeper in weak inversion than the attenuator pair (gm/Id 11), so the attenuation deepens as the current rises and takes about 0.1 off the exponent.

Smaller loads raise the exponent (0.56 with half the load width) but weaken the attenuation and with it the linear range. With m about 4 kept, a 4:1 current range spans only 1.97:1 in Gm, against an uncalibrated low-pass spread of 1.98:1 (0.73 MHz at ss_hot, 1.44 MHz at ff_cold at 8 uA). The DAC needs a wider current range, about 5:1 (5.4% per code), to keep the code off the end stops, and the f_c step per code stays near 2.6%.

The wide-swing PMOS mirror that fixed the replica's offset at ss_hot (design note "Replica offset and tracking at ss_hot") holds the mirror ratio at 1:1 over the whole tail range. The first cut's ratio fell as the current rose, and without that the exponent is about 0.45. The corners then need about 28 codes of 5.4 %, so the DAC's coarse bits became powers of 1.0557 with fine units of 1/17 (4.96 to 5.23:1, steps of 4.6 to 5.9 % over the five corners in the dac bench, `signoff sim signoff/heightshaper.toml dac --corner C`, schematic, commit be381b7).
