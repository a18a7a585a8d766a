# Replica offset and tracking at ss_hot

At ss, 1.08 V, 85 C the calibration of the first cut ended at code 31, the top of the DAC, and
the replica read about 2 to 3 % low against the shaper. The cutoff shift for 5 mV of offset at
the chopped replica OTA's input was 0.84 % there (row `replica_offset`, at most 0.5 %), against
0.18 to 0.20 % at the other corners.

## Cause

The chopped replica does not integrate about a fixed output voltage. In the first half the OTA
drives plate a up from v_ret, and in the second half it drives plate b down from v_ret minus the
first half's step, so its output spans about 0.40 to 0.79 V at ss_hot. The first cut's output
cascodes left saturation at both ends of that span. With vcp about 0.88 V below vdd, the PMOS
cascode had no drain voltage left above about 0.65 V, and with vcn at 0.66 V the NMOS cascode
none below about 0.5 V. The offset current that the output conductance draws depends on the
output voltage, and an input offset changes the voltages that each half integrates at, so the
chop leaves a term proportional to the offset. With C_rep = 6.6 pF and 0.8 us a half, 1 uS of
output conductance moves the cutoff by about 0.4 % for 5 mV. The charge on the cascode's source
node, which follows the output while the cascode is in triode, adds to it (a wider cascode alone
made the shift larger, 1.01 against 0.81 %).

The tails were a smaller part. xtail_att had 88 mV of drain voltage against a Vdsat of 209 mV
and xtail_core 186 mV, so Gm moved +2.7 and -2.0 % for -50 and +50 mV of common mode. Halving the
attenuator's current or doubling the tails' W/L brought the tail into saturation and the common
mode term to +1.2 and -0.6 %, but left the offset shift at 1.1 % at code 31. A wider attenuator
pair raises the tail node but moves both the pair and its loads toward weak inversion, so the
attenuation and with it the linear range are lost (Gm 26 % higher at tt).

## Fix

The OTA's cascode bias was raised and the diode side of its PMOS mirror was cascoded:

| device | first cut | now |
|---|---|---|
| xbias_p, xbias_mirror | 0.6u/4u | 2.6u/4u, vcp 0.47 V (0.61 V below vdd) at ss_hot and code 31 |
| xbias_diode | 0.5u/8u | 1u/8u, vcn 0.52 V at ss_hot and code 31 |
| xcasc_out, xcasc_mirror | 16u/1u ng=2 | 32u/1u ng=4 |
| xcasc_l, xcasc_r | none | 32u/1u ng=4 between the core pair and its diodes |

With the higher vcp the output sources run with less drain voltage than a plain diode would
have, which cost 2 to 3 % of Gm at the top code in the earlier attempts. The cascodes on the
diode side give the diodes the same drain voltage as the sources, so the mirrors stay 1:1.

The wide-swing mirror also lowers Gm's growth with current from about I^0.49 to I^0.45, because
the first cut's mirror ratio fell with current, and the corners then need about three codes
more of the old DAC. The DAC's coarse bits are now powers of 1.0557 and its fine units 1/17 of the
output (range 5.2:1 against 4.96:1), with the NMOS mirror's output 4 % narrower to centre the
codes (design note "OTA Gm exponent").

## Results

The replica bench ran at every corner on the schematic, at commit be381b7 with the bench's probe
fix of dc64880 (`signoff sim signoff/heightshaper.toml replica --corner C --samples 0`).

| corner | fc_shift_pct | code | cutoff at the code | tracking_pct | ota_out range |
|---|---|---|---|---|---|
| tt | 0.260 % | 12 | 0.953 MHz | -2.51 | 0.48 to 0.87 V |
| ss_cold | 0.259 % | 14 | 0.967 MHz | -1.83 | 0.41 to 0.80 V |
| ss_hot | 0.388 % | 27 | 0.963 MHz | -3.57 | 0.41 to 0.79 V |
| ff_cold | 0.302 % | 0 | 1.014 MHz | 0.32 | 0.52 to 0.97 V |
| ff_hot | 0.244 % | 13 | 0.961 MHz | -2.30 | 0.53 to 0.96 V |

The row `replica_offset` (at most 0.5 %) is met at every corner. An operating point of the
replica bench at a fixed code (the bench's deck with the code's bits set and `op` in place of its
search, same models and corner) gives the margins of the tails and cascodes, drain voltage minus
Vdsat, in an OTA of the shaper's first integrator (the replica's own OTA is within 2 mV on the
tails):

| device | ss_hot, code 27 | ss_hot, code 29 | ss_hot, code 31 | ss_cold, code 29 | ss_cold, code 31 |
|---|---|---|---|---|---|
| xtail_att | -91 mV | -103 mV | -114 mV | -68 mV | -76 mV |
| xtail_core | 27 mV | 7 mV | -11 mV | 1 mV | -13 mV |
| xcasc_out | 243 mV | 234 mV | 224 mV | 314 mV | 306 mV |
| xcasc_sink | 153 mV | 142 mV | 130 mV | 260 mV | 252 mV |
| xcasc_l, xcasc_r | 221 mV | 221 mV | 221 mV | 334 mV | 334 mV |
| xcasc_out of the replica | 134 mV | 125 mV | 114 mV | 194 mV | 185 mV |

The cascodes keep their saturation at the operating point. Over the replica's output swing the
PMOS cascode's source sits about 0.91 V at ss_hot, so it reaches the edge of saturation only at
the top of the swing (0.79 V), and the NMOS cascode's source sits at 0.27 V, so it reaches the
edge at the bottom (0.41 V). The attenuator's tail stays in triode from code 27 up at ss_hot
(11.1 against 15.0 uA in the core's tail at code 31), and the core's tail leaves saturation at
code 31. This was not repaired. The tail node is the input common mode (vdd/2) less the
attenuator pair's Vgs, about 0.09 V at ss_hot, while the tail's Vdsat is set by the tail diode's
current density, about 0.2 V. By the square law a tail mirror four times wider would still need
about 0.1 V, and a wider
or weaker attenuator pair that raises the tail node moves the pair and its loads toward weak
inversion and gives the attenuation away (attempt 5 and the earlier trials below).

## Channel after calibration

The channel bench ran on the drawn core of commit 169dfa1 (core view, the core extracted with
capacitance only, `signoff sim signoff/heightshaper.toml channel --corner C --samples 0`).

| corner | code | cutoff | ENC | power |
|---|---|---|---|---|
| tt | 16 | 1.019 MHz | 176.5 e | 0.488 mW |
| ss_cold | 18 | 1.039 MHz | 159.5 e | 0.436 mW |
| ss_hot | 29 | 0.990 MHz | 223.2 e | 0.568 mW |
| ff_cold | 3 | 1.059 MHz | 146.3 e | 0.446 mW |
| ff_hot | 17 | 1.019 MHz | 209.4 e | 0.569 mW |

Every row of the channel bench is met at these five corners except the ENC stretch goal at ss_hot
and ff_hot. The calibrated codes span 3 to 29, inside the 2 to 29 of `code_margin`, with no code
to spare at ss_hot, and the cutoff at ff_cold sits 1 kHz under its limit of 1.06 MHz. With the
first placement of C_rep in the shaper's array the same bench gave code 30 at ss_hot (commit
4808a21) and 1.067 MHz at ss_cold (commit c13063b), because of C_rep's plate wiring (design note
"Replica plate wiring in the drawn core").

## Attempts before the fix

Each changed the ota in spice/ota.sp alone and ran the replica bench at ss_hot on the schematic.

| attempt | change | fc_shift_pct | code |
|---|---|---|---|
| 1 | wider bias diode | not kept, Gm 5 % lower | |
| 2 | xbias_p and xbias_mirror 0.9u/4u | 0.620 | 27 |
| 3 | xbias_n 1.2u/4u | 0.582 | 28 |
| 4 | attempts 2 and 3 together | 0.586 | 31 |
| 5 | xtail_att, xtail_core and the tail diode 32u/4u ng=4 | 0.561 | 29 |
