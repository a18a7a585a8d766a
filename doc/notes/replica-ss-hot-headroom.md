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

## Attempts

Each attempt changed the ota's cascode bias in spice/ota.sp alone (the shaper's six units and the
replica's together) and ran `signoff sim signoff/heightshaper.toml replica --corner ss_hot` on the
schematic, from commit 5afa29e.

| attempt | change | fc_shift_pct | code | cutoff at the code | tracking_pct |
|---|---|---|---|---|---|
| none | xbias_p and xbias_mirror 0.6u/4u, xbias_n 2u/4u | 0.836 | 27 | 0.968 MHz | -2.06 |
| 1 | wider bias diode (earlier run) | not kept | | Gm 5 % lower | -2.2 against -2.6 |
| 2 | xbias_p and xbias_mirror 0.9u/4u | 0.620 | 27 | 0.948 MHz | -3.38 |
| 3 | xbias_n 1.2u/4u (0.6 times the bias current) | 0.582 | 28 | 0.954 MHz | -4.17 |
| 4 | attempts 2 and 3 together | 0.586 | 31 | 0.953 MHz | -4.10 |
| 5 | xtail_att, xtail_core and the bench's tail diode 32u/4u ng=4 | 0.561 | 29 | 0.951 MHz | -4.08 |

A higher vcp gives the output cascode its headroom back (out_max 0.78 to 0.79 V in every run),
and the shift falls from 0.84 % to about 0.58 %, but no further when both changes are combined.
The rest is not the output cascode. The attenuator's tail sits at 97 to 99 mV at ss_hot, at the
edge of saturation, which is the next suspect. Each higher vcp also leaves the output sources with
less drain voltage than their diodes, so the mirror ratio and with it Gm fall by 2 to 3 %, and the
search ends at code 28 to 31 with the calibrated cutoff 1.3 to 2 % lower. Doubling the tails
(attempt 5, run on the schematic at commit 91b8db2) gave 0.561 % with its tail node at 86 mV,
so the tail's own headroom is not the whole cause either. None of the attempts was
kept, because each trades the offset row for the top of the DAC's range at ss_hot.

The chop cancels the offset to first order only, and a cubic term in the OTA's output current
(i = gm v + gm3 v³) would leave a relative error of about 3 (gm3/gm) V_os². The model bench's fit
at ss_hot and code 27 gives gm3/gm = 0.27 V⁻² (sign-off run of a clean clone of 1338d26), so that
term is about 0.002 % for 5 mV and is ruled out. The residual comes from a difference between
the two halves themselves, such as the output voltage that each half integrates at.

The row `replica_offset` stays in `signoff/pending` with its best figure of 0.836 % in the
design as built (0.58 % in attempt 3). A fix needs a tail and cascode bias that track the sources
over the tail range, which changes the drawn ota.
