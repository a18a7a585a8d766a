# heightshaper datasheet

heightshaper is one pulse-height channel for a photon-counting X-ray pixel in IHP SG13G2 at 1.2 V.
A charge-sensitive amplifier integrates the detector charge on a 50 fF feedback capacitor, and a
CR-RC² shaper built from attenuated gm-C sections turns the step into a semi-Gaussian pulse whose
height above vmid gives the charge. The high-pass time constant is twice the low-pass one, and each
shaper section is two OTA units in parallel. The shaper's time constants are set by one 5-bit
current DAC. At every power-up a successive-approximation search sets the DAC code so that a
chopped replica of one OTA unit matches a time constant derived from the 10 MHz clock.

The core (shaper and replica) is drawn (`layout/core.py`, 0.219 mm²) and simulated from its
extracted netlist in the channel, cutoff and psrr benches. The charge amplifier, bias, DAC,
divider and comparator are simulated from their schematics. Unless a row says otherwise, each
figure comes from the sign-off run of `.ci/run` on a clean clone of commit 04eb147
(2026-12-25), `signoff run signoff/heightshaper.toml`. `signoff sim BENCH --corner C` is the
sign-off command's single-bench run.

![The drawn core](core_layout.png)

The picture is drawn by `layout/picture.py` from the core's GDS. The shaper's capacitor units
(top left), C_rep's own array (top right) and the return buffer's capacitors sit above the wiring
channel, with the seven OTA units, the replica's switches and its return buffer below it.

## Pins

| pin | direction | description |
|---|---|---|
| in | input | detector node, 2 pF detector capacitance, electrons collected as a positive charge |
| out | output | shaper output, referred to vmid, loaded by at most 100 fF |
| vmid | input | vdd/2 reference, through up to 10 kohm |
| iref | input | 10 uA reference current into the channel |
| clk | input | 10 MHz clock, needed during calibration only |
| rst_n | input | active-low reset, released at least 5 us after vdd is valid |
| done | output | high once calibration has finished |
| code4 to code0 | output | the DAC code found by calibration |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operation

After vdd, vmid and iref are valid, rst_n must stay low for at least 5 us. The divider taps
that set the calibration ratio settle to 0.1 % within 0.47 to 0.72 us of a 1 us supply ramp, and
the rest of the 5 us covers the bias and vmid. Calibration starts two clock cycles after rst_n is
released. Each of the five bits takes 2 reset cycles, 16 integration cycles with the replica
chopped after 8, and one strobe cycle in which the comparator is clocked half a period after the
strobe. The charge amplifier's reset is released by a slow ramp two trials before done, and done
rises 97.5 clock periods after the release of rst_n at every corner. The clock can then be
stopped.

The channel takes hits once done is high. An 8 fC hit 1.75 us after done differs from the same
hit at the static code by 0.06 to 0.64 % over the corners. The code holds until the next reset,
so the cutoff follows temperature and supply drift only through the OTA's own tracking.

![Power-up, calibration and a 4 fC hit at tt](channel_tt.png)

The plot is made by `doc/plots.py` from the channel bench's calibration deck at tt in the sign-off
run above (generated, not edited by hand). The search keeps the MSB, drops each of the four lower
bits in turn, and ends at code 16. The 4 fC hit peaks at 38.1 mV 441 ns after the charge
arrives, and the pulse returns to its baseline without undershoot.

## Characteristics

Typical values are at tt, 1.2 V, 27 C. The specification's corners are tt, ss at 1.08 V and
-20 C or 85 C with the slow passives, and ff at 1.32 V and -20 C or 85 C with the fast passives.
The range gives the lowest and highest value over the five corners, with the corner named.

| parameter | condition | tt | over the corners | limit |
|---|---|---|---|---|
| peak for 4 fC | after calibration | 38.1 mV | 28.2 (ss_cold) to 43.0 mV (ff_cold) | 25 to 45 mV at tt, 20 to 50 mV |
| peaking time | 4 fC | 441 ns | 430 to 448 ns | |
| charge gain | 0.5 fC | 9.51 mV/fC | 8.52 (ss_hot) to 10.69 mV/fC (ff_cold) | |
| charge gain | 8 fC against 0.5 fC | +0.4 % | -2.1 (ss_cold) to +1.4 % (ff_hot) | |
| INL | 0.5 to 8 fC | 0.018 % FS | 0.018 to 0.53 % FS (ss_cold) | at most 1 % FS |
| 8 fC after the hold release | against the static code | 0.24 % | 0.055 to 0.64 % (ss_cold) | at most 1 % |
| calibration time | | 97.5 cycles | 97.5 cycles | at most 120 |
| calibrated code | | 16 | 4 (ff_cold) to 31 (ss_hot) | |
| low-pass cutoff | after calibration | 0.998 MHz | 0.996 (ff_hot) to 1.042 MHz (ss_hot) | 0.94 to 1.06 MHz |
| low-pass cutoff | after calibration, 8 mismatch samples at tt | | 0.959 to 1.003 MHz | 0.94 to 1.06 MHz |
| low-pass cutoff | uncalibrated, code 16 | 0.998 MHz | 0.707 (ss_hot) to 1.393 MHz (ff_cold) | |
| low-pass peaking | after calibration | 0.077 dB | 0.067 to 0.114 dB | |
| ENC | 2 pF, .noise and the pixel counter | 180.2 e | 148.7 (ff_cold) to 231.7 e (ss_hot) | at most 250 e |
| ENC from .noise alone | 2 pF | 179.5 e | 147.5 to 231.2 e | |
| counter disturbance | 16-bit counter at 1 MHz of hits on the pixel's supply | 16.2 e | 14.4 to 19.1 e | |
| supply rejection, whole channel | 1 MHz, at the calibrated code | 23.1 dB | 20.7 (ss_hot) to 26.0 dB (ss_cold) | at least 20 dB (own row) |
| supply rejection, core | 1 MHz, extracted core, trimmed code | 44.8 dB | 38.6 (ss_hot) to 44.8 dB (tt) | at least 35 dB |
| power | after calibration | 0.504 mW | 0.457 to 0.610 mW (ss_hot) | at most 0.6 mW at tt |

ENC is taken from .noise over 1 kHz to 100 MHz at out and the charge gain at 1 fC. ngspice's
devices are silent in a transient, so the pixel counter's share is the rms difference at out
between two transients at the calibrated code, with the counter counting four hits at 1 MHz and
idle, on the pixel's supply (2 ohm a rail from the matrix ring and 10 pF of local MIM
decoupling), added in quadrature. It is an estimate from .noise, not a periodic noise analysis.

The stretch goals are not met at every corner: ENC is 180.2 e at tt against 180 e, and the core's
supply rejection is 38.6 to 44.8 dB against 45 dB.

## Stability and start-up

| loop | condition | tt | over the corners | limit |
|---|---|---|---|---|
| charge amplifier | 2 pF detector, the shaper's high-pass as load | 78.1 deg | 76.4 to 81.3 deg | at least 60 deg |
| charge amplifier, held | reset fully biased during calibration | 77.4 deg | 75.5 to 78.8 deg | at least 60 deg (own row) |
| reset-gate replica loop | lower of free and held | 81.9 deg | 79.8 to 86.4 deg | at least 60 deg (own row) |
| worst OTA unit | unity gain with its own capacitor, tails of codes 0 and 31 | 86.3 deg | 84.8 to 86.8 deg | at least 60 deg |
| replica return buffer | C_rep on its output | 74.1 deg | 71.7 to 79.4 deg | at least 60 deg (own row) |
| OTA bias after supply ramps | fast and slow ramp | 100 % | 100 % | 97 to 103 % |

The charge amplifier rows of the held loop and the reset-gate loop come from
`signoff sim signoff/heightshaper.toml csa --samples 0` on commit 88b20b4, whose csa bench
completes at every corner. The other rows come from the sign-off run above.

## Block figures

| figure | tt | over the corners | bound |
|---|---|---|---|
| comparator offset, sigma of 8 samples | 0.66 mV | | at most 0.7 mV (own row) |
| DAC ratio, code 31 over code 0 | 4.96 | 4.94 to 4.97 | at least 4.5 (own row) |
| DAC step between adjacent codes | 5.00 to 5.68 % | 4.91 to 5.69 % | 4 to 6 % (own rows) |
| divider settling after a 1 us ramp | 0.59 us | 0.47 to 0.72 us | at most 5 us (own row) |
| voltage across C_rep at the start of a trial | 0.097 mV | 0.082 to 0.113 mV | at most 1 mV (own row) |
| cutoff shift for 5 mV at the replica OTA | 0.18 % | 0.18 to 0.84 % (ss_hot) | at most 0.5 % (own row, unmet at ss_hot) |
| charge amplifier margin to its ceiling at 8 fC | 368 mV | 109 (ss_cold) to 656 mV | at least 50 mV (own row) |
| recovery from 80 fC to within 1 mV | 356 us | 104 us (ff_hot) to 1.28 ms (ss_cold) | |

The recovery and headroom figures come from the csa bench runs named above and from
`make crossings` (doc/crossings.md). Rows whose limit is missed at any corner are listed in
`signoff/pending` with their best figure, and the design notes in `doc/notes/` give the cause of
each.

## Calibration accuracy

The search compares the voltage that the replica integrates on C_rep over 16 clock periods with a
fixed fraction of vdd. The divider sets (v_int - v_thl)/(v_hi - v_lo) = 30/5. The comparator's
input pair draws its channel charge from both inputs when it is clocked, and plate b moves about
6 mV more than v_thl before the decision. The drawn core's wiring adds about 3.5 % of C_rep to its
plates (doc/notes/replica-plate-wiring.md), and the ratio is chosen to centre the extracted core's
calibrated cutoff. Each code step changes the cutoff by about 2.6 %, and the search keeps the
largest code whose integrated voltage stays below the threshold, so the result lies up to one
step below it. At ss_hot the replica reads about 2 to 4 % low against the shaper and the search
ends at the top code (doc/notes/replica-ss-hot-headroom.md).
