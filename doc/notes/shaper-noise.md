# Shaper noise

Each shaper section is two ota units in parallel on twice the capacitor units: C_hp is 28 units, C1 20 units and C2 10 units of 0.6 pF. Every time constant keeps its ratio, so the replica keeps one ota unit on ten C_rep units and the calibration ratio is unchanged, while the noise power at out from each section halves. Inside the ota the PMOS diodes and output sources are 8u/1.2u in two fingers (gm/Id 14, against 15 at 8u/1u) and the NMOS sinks are 2.4u/2.4u (gm/Id 12, against 19 at 8u/2u).

## Noise contributions

The first cut had one ota a section, C_hp of 14 units, and the 8u/1u and 8u/2u mirror devices. Its shaper gave 286 uV of the 365 uV at out at tt. The four PMOS mirror devices of each ota gave 52 to 70 uV apiece, thermal and flicker in about equal parts, because each carried more noise current than a core device. The figures below are rms at out from the channel's static .noise run (`noise v(out) ... 1`) at the calibrated code, summed in quadrature over the three sections and both units.

| source | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| PMOS diodes and output sources | 217 uV | 145 uV | 261 uV | 174 uV |
| NMOS sinks | 111 uV | 71 uV | 131 uV | 82 uV |
| core pairs | 95 uV | 68 uV | 111 uV | 79 uV |
| attenuator loads | 95 uV | 67 uV | 110 uV | 78 uV |
| attenuator pairs | 64 uV | 46 uV | 72 uV | 51 uV |
| OTA0 (high-pass) | 139 uV | 93 uV | 163 uV | 108 uV |
| OTA1 | 170 uV | 114 uV | 202 uV | 134 uV |
| OTA2 | 183 uV | 125 uV | 221 uV | 150 uV |
| shaper | 286 uV | 193 uV | 341 uV | 228 uV |
| charge amplifier | 227 uV | 227 uV | 244 uV | 243 uV |
| whole channel | 365 uV | 298 uV | 418 uV | 333 uV |

OTA2's share is nearly all thermal, since its noise reaches out through a band-pass around f_c. OTA0 and OTA1 reach out through low-pass paths, so their flicker counts as much as their thermal noise. The two units a section give most of the reduction. With the first cut's ota in two units a section the shaper gave 203 uV at tt.

## Mirror length

Lower gm/Id in the PMOS mirror costs headroom and phase. The core pair's drain sits one diode Vsg below vdd and its gate one attenuator-load Vsg below vdd, so every millivolt of extra diode Vsg comes off the core pair's saturation margin, which is smallest at ss_hot (1.08 V, 15.5 uA tail). Longer devices also slow the mirror poles, and the excess phase raises the low-pass cutoff at a given Gm, which the replica does not see. Three lengths were run with two units a section (tracking from the replica bench's trial at each corner's code, see below).

| PMOS mirror | gm/Id | shaper at tt | excess phase at 1 MHz | core margin at ss_hot | tracking tt, ss_hot, ff_hot |
|---|---|---|---|---|---|
| 8u/1u, first cut (sinks 8u/2u) | 15 | 203 uV | 3.0 deg | 138 mV | -0.7 %, +3.7 %, +1.5 % |
| 8u/2u (sinks 3u/3u) | 12 | 177 uV | 4.1 deg | 71 mV | +2.1 % at tt |
| 8u/1.5u (sinks 2.4u/2.4u) | 13 | 185 uV | 3.2 deg | 103 mV | -0.2 %, +3.3 %, +2.1 % |
| 8u/1.2u (sinks 2.4u/2.4u) | 14 | 193 uV | 2.9 deg | 125 mV | -1.2 %, +2.6 %, +1.1 % |

8u/1.2u keeps four corners within 1.5 % and the largest error lowest, for 8 uV more noise than 8u/1.5u. Its PMOS mirror pole is near 55 MHz and the NMOS one near 60 MHz.

## Linearity

The shaper on its own, with ideal steps of Q/60 fF at csa_out (20 ns rise) on the DAC's tail at each corner's calibrated code, stays linear. Gm of one ota against a differential input, with the output held at vmid, is given beside it.

| corner, code | tail | shaper INL before | shaper INL after | Gm at 0 | Gm at -100 / +100 mV |
|---|---|---|---|---|---|
| tt, 14 | 7.20 uA | 0.004 % | 0.006 % | 25.05 uS | -1.2 % / -1.3 % |
| ss_cold, 16 | 7.86 uA | 0.011 % | 0.010 % | 27.73 uS | -2.8 % / -2.7 % |
| ss_hot, 29 | 15.48 uA | 0.063 % | 0.084 % | 28.85 uS | -0.2 % / -0.4 % |
| ff_cold, 1 | 3.71 uA | 0.030 % | 0.025 % | 22.14 uS | -5.2 % / -5.5 % |
| ff_hot, 15 | 7.62 uA | 0.027 % | 0.004 % | 22.71 uS | +0.1 % / -0.7 % |

The channel's inl_pct is 0.607 % at tt, 1.183 % at ff_cold and 1.273 % at ff_hot, against 0.619 %, 1.169 % and 1.266 % before, so the charge amplifier sets it.

## Stability and tracking

The stability bench takes the tails from the bias block and the DAC at codes 0 and 31. Each section's two units drive their own capacitor units in unity gain, and the charge amplifier's load is 16.8 pF of C_hp into two ota units.

| corner | OTA phase margin, code 0 / 31 | CSA phase margin | low-pass at code 0 | low-pass at code 31 |
|---|---|---|---|---|
| tt | 86.6 / 86.3 deg | 85.3 deg | 0.680 MHz, 0.035 dB | 1.524 MHz, 0.041 dB |
| ss_cold | 86.9 / 86.5 deg | 84.9 deg | 0.626 MHz, 0.028 dB | 1.510 MHz, 0.038 dB |
| ss_hot | 87.1 / 86.8 deg | 86.2 deg | 0.483 MHz, 0.024 dB | 1.073 MHz, 0.034 dB |
| ff_cold | 85.8 / 85.4 deg | 84.8 deg | 0.949 MHz, 0.051 dB | 2.164 MHz, 0.059 dB |
| ff_hot | 85.7 / 84.8 deg | 108.2 deg | 0.700 MHz, 0.052 dB | 1.472 MHz, 0.078 dB |

The replica bench searches the code as the logic does and reads the shaper's cutoff at the code found. Its tracking figure is the cutoff that a continuous code would reach, against 1.0 MHz. The first cut's figures come from the same trial on its own ota and shaper at the code given.

| corner | code | cutoff at the code | tracking | first cut |
|---|---|---|---|---|
| tt | 14 | 0.981 MHz | -1.20 % | -0.67 % |
| ss_cold | 16 | 0.984 MHz | -1.33 % | -1.48 % |
| ss_hot | 29 | 1.023 MHz | +2.60 % | +3.66 % |
| ff_cold | 2 | 1.001 MHz | +0.29 % | -0.05 % |
| ff_hot | 15 | 1.005 MHz | +1.06 % | +1.49 % |

ss_hot stays outside 1.5 %. The cascode bias diode (0.6u/4u, strong inversion) puts vcp 0.85 V below vdd there, so the output cascodes leave saturation above about 0.65 V while the replica's output rises to 0.78 V in the first half of its window. A wider diode (1u/4u) brought ss_hot to 2.2 %, but it left the PMOS output sources in triode at tt and ff_cold, Gm fell by 5 % and every code moved up by about two steps, which puts ss_hot at the DAC's top code. A cascode bias that tracks the sources' saturation voltage over the tail range is needed.

## Channel

| figure | tt before | tt after | ff_hot before | ff_hot after | ff_cold after |
|---|---|---|---|---|---|
| code | 14 | 14 | 15 | 15 | 1 |
| fc_mhz | 0.9779 | 0.9815 | 1.0087 | 1.0057 | 0.9751 |
| lowpass_peaking_db | 0.051 | 0.036 | 0.091 | 0.059 | 0.051 |
| peak_mv | 31.96 | 31.94 | 27.48 | 27.44 | 35.96 |
| inl_pct | 0.619 | 0.607 | 1.266 | 1.273 | 1.183 |
| noise_uv | 364.8 | 297.6 | 418.1 | 331.3 | 274.4 |
| enc_quiet_e | 284.4 | 232.1 | 418.6 | 333.2 | 193.1 |
| enc_e | 284.9 | 232.8 | 419.3 | 334.1 | 194.2 |
| power_mw | 0.395 | 0.479 | 0.455 | 0.561 | 0.433 |

The two extra units a section cost 84 uW at tt. The ff_cold calibration found code 1 against 2 before. The first cut's ff_cold figures at code 2 were 0.9940 MHz, 0.064 dB, 1.169 %, 328.9 uV and 231.9 e. The enc row still fails at ff_hot, where the charge amplifier gives 243 uV of the 333 uV.

With the six ota units the channel bench's static run at ff_hot and code 16 stopped in its operating point. Newton's first iterations left a state from which neither gmin nor source stepping recovered, and the first cut's ota at two units a section did the same. The operating points now start with gmin stepping (noopiter in the configuration's spice options), which gives the same cutoff at code 15.

## Runs

Channel figures come from `signoff sim signoff/heightshaper.toml channel --corner CORNER --samples 0`, before at 98b5ca9 and after at this branch. Stability and replica figures come from `signoff sim` of those benches at every corner. The per-device noise, the shaper-alone INL, the Gm curves, the mirror-length comparison and the first cut's tracking come from the channel's static decks and block decks at the same codes, run outside the benches. The core's DRC and LVS are clean (`signoff run signoff/heightshaper_core.toml --only drc,lvs`). Mismatch samples, the cutoff, psrr, startup and block benches other than stability and replica, and the crossings were not run.
