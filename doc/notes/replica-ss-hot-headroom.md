# Replica offset and tracking at ss_hot

At ss, 1.08 V, 85 C the calibration ends at code 31, the top of the DAC, and the replica reads
about 2.6 to 4 % low against the shaper (`signoff sim signoff/heightshaper.toml replica --corner
ss_hot`, schematic). The calibrated cutoff there is 1.042 MHz on the extracted core, inside the
limit of 1.06 MHz, with no code left above it.

The same corner gives the largest cutoff shift for 5 mV of offset at the chopped replica OTA's
input: 0.84 % at the replica bench's own code of 27, against 0.18 to 0.20 % at the other corners
and the 0.5 % that the plan budgets for it (replica bench in the sign-off run of a clean clone). The cascode gate vcp of the OTA sits about 0.85 V below vdd at ss_hot, so the output
cascode leaves saturation once the replica's output passes about 0.65 V, and it reaches about
0.78 V during integration. The two halves of the chopped integration then see different output
conductance, and the offset no longer cancels exactly. A wider cascode bias diode brought the
tracking from 2.6 to 2.2 % but cost 5 % of Gm, which the DAC cannot make up at that corner.

The fix is a cascode bias that tracks the sources over the tail range, so that the output keeps
its headroom at the top codes. Until then the row `replica_offset` stays in `signoff/pending`.
