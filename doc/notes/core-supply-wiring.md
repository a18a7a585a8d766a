# Supply drop along the core's OTA row

With wire resistance extracted, the first drawn core lost a large part of its tail current along
the OTA row. Its supplies were one 0.3 um Metal4 track each with single vias, the pins sat at the
left end, and the replica's OTA sat at the far end of the row, 480 um from the tail diode. The
psrr bench on an R+C extraction of commit cf80d2c showed the local vss rising from 0.6 mV at the
tail diode to 9.3 mV at the replica (14.2 mV at ss_hot), the tails falling from 8.13 to 7.26 uA
along the row, the cutoff at tt moving from 0.998 to 0.944 MHz at a fixed code, and a rejection
of 34.64 dB at ss_hot with the trim at code 31, under the limit of 35 dB.

## Fix

The supplies now run along the wiring channel as 5 um Metal4 straps, joined to every block's
1.2 um Metal3 supply spine by via arrays, and the pins sit on the straps in the middle of the
row. The tail diode and the replica's OTA are placed in the middle of the row, with three of the
shaper's OTA units on each side. `make core-rc` records the effect of the wiring (`records/core_rc.toml`, the psrr bench on an
R+C extraction at every corner).

## Results

`make core-rc` on commit 169dfa1, R+C extraction, each corner at its own trim code:

| corner | code | attenuator tails | core tails | spread | rejection |
|---|---|---|---|---|---|
| tt | 16 | 7.019 to 6.946 uA | 7.634 to 7.560 uA | 1.04 and 0.98 % | 45.55 dB |
| ss_cold | 17 | 6.563 to 6.488 uA | 7.070 to 6.987 uA | 1.15 and 1.18 % | 44.31 dB |
| ss_hot | 30 | 10.526 to 10.446 uA | 14.329 to 14.165 uA | 0.77 and 1.15 % | 38.93 dB |
| ff_cold | 1 | 3.523 to 3.494 uA | 4.011 to 3.981 uA | 0.83 and 0.76 % | 46.96 dB |
| ff_hot | 17 | 8.016 to 7.942 uA | 8.814 to 8.739 uA | 0.92 and 0.85 % | 44.49 dB |

The spread along the row fell from about 11 % to about 1 %. At tt and code 16 the cutoff of the
R+C extraction is 1.008 MHz against 1.019 MHz with capacitance only (the psrr bench's code 16 in
`signoff sim signoff/heightshaper_core.toml core_psrr --corner tt`, same commit), a shift of
1.1 % against 5.4 % before. The remaining spread falls steadily from the left end of the row to
the right rather than away from the tail diode in the middle. Its cause was not traced.
