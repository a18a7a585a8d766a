# Crossings of the specification's ranges

The locked corners pair slow transistors with low supply, the slow passives and both ends of the
temperature range, and fast transistors with high supply and the fast passives. The shortest
bench of each block was also run at four crossings that those corners do not hold, with
`make crossings` (`crossings/crossings.toml`, `signoff sim ... --samples 0`, schematic blocks).

| corner | process | vdd | temperature | passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | slow (wcs) |
| ff_hot_low | ff | 1.08 V | 85 C | fast (bcs) |
| ss_cold_fast_passives | ss | 1.08 V | -20 C | fast (bcs) |
| ff_hot_slow_passives | ff | 1.32 V | 85 C | slow (wcs) |

The dac, divider, comparator and replica_buffer benches were run on the blocks as they stand now
(the divider after its tap moved to 30/5), the csa, stability, startup and replica benches with
the 50 fF feedback capacitor and the two-unit shaper, and the psrr bench with its defined start
for the comparator's latch.

## Results

| bench | figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives | row |
|---|---|---|---|---|---|---|
| csa | margin to the ceiling at 8 fC | 348 mV | 413 mV | 86 mV | 685 mV | at least 50 mV |
| csa | reset-gate loop margin | 82.7 deg | 81.5 deg | 85.0 deg | 82.5 deg | at least 60 deg |
| csa | held loop margin | 76.5 deg | 76.5 deg | 81.2 deg | 75.3 deg | at least 60 deg |
| csa | recovery from 80 fC | 665 us | 107 us | 1195 us | 124 us | |
| stability | CSA loop margin | 74.8 deg | 82.0 deg | 79.1 deg | 79.2 deg | at least 60 deg |
| stability | worst OTA margin, codes 0 and 31 | 86.6 deg | 85.0 deg | 85.7 deg | 85.7 deg | at least 60 deg |
| startup | OTA bias after supply ramps | 100 % | 100 % | 100 % | 100 % | 97 to 103 % |
| replica | cutoff shift for 5 mV at OTA3 | 0.14 % | 0.38 % | 0.21 % | 0.26 % | at most 0.5 % |
| replica | OTA3 attenuator tail voltage | 227 mV | 210 mV | 133 mV | 283 mV | |
| replica | code found in the block bench | 12 | 15 | 8 | 22 | |
| psrr | rejection at the trimmed code (code) | 46.4 dB (16) | 41.4 dB (18) | 43.5 dB (11) | 44.3 dB (25) | at least 35 dB |
| dac | ratio of code 31 to code 0 | 4.98 | 4.94 | 4.97 | 4.94 | at least 4.5 |
| dac | largest and smallest step | 5.70, 5.00 % | 5.64, 4.95 % | 5.69, 5.00 % | 5.65, 4.93 % | at most 6 %, at least 4 % |
| divider | settling after a 1 us ramp | 0.70 us | 0.48 us | 0.47 us | 0.72 us | at most 5 us |
| comparator | delay at 3 mV | 25.8 ns | 33.1 ns | 37.1 ns | 25.6 ns | |
| replica_buffer | phase margin | 76.0 deg | 72.8 deg | 77.9 deg | 73.2 deg | at least 60 deg |

Every block works at every crossing, and every row holds there. The smallest margin is the charge
amplifier's headroom at ss, -20 C, 1.08 V with the fast passives (86 mV). The feedback capacitor
is smallest there, so the 8 fC step at csa_out is largest while the PMOS cascode has the least
voltage. Recovery from 80 fC takes longest at the cold corners, where the weak-inversion reset
passes the least current, and no row bounds it.

## Failures met and mended

The psrr bench stopped at ff_hot_low with a singular matrix on the comparator's output. With its
clock held low the comparator's output latch is bistable, and the operating point found no
regular solution. The bench now gives the latch a defined start (`.nodeset v(cmp)=0`), and it
runs at every corner and crossing.
