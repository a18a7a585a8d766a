# heightshaper datasheet

heightshaper is one pulse-height channel for a photon-counting X-ray pixel in IHP SG13G2 at 1.2 V.
A charge-sensitive amplifier integrates the detector charge on a 40 fF feedback capacitor, and a
CR-RC² shaper built from attenuated gm-C sections turns the step into a semi-Gaussian pulse whose
height above vmid gives the charge. The shaper's time constants are set by one 5-bit current DAC.
At every power-up a successive-approximation search sets the DAC code so that a chopped replica of
the shaper's OTA matches a time constant derived from the 10 MHz clock.

All figures below come from schematic simulations (no block is drawn yet). Each names the run
that made it. `signoff sim BENCH --corner C` is the sign-off command's single-bench run on
`signoff/heightshaper.toml`, and `signoff run` is the whole sign-off run of `.ci/run` on a clean
clone (2026-12-25), which ended SIGNOFF OPEN.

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
that set the calibration ratio settle to 0.1 % within 0.57 us of a 1 us supply ramp at tt
(`signoff sim divider --corner tt`), and the rest of the 5 us covers the bias and vmid.
Calibration starts two clock cycles after rst_n is released. Each of the five bits takes
2 reset cycles, 16 integration cycles with the replica chopped after 8, and one strobe cycle in
which the comparator is clocked half a period after the strobe, once plate a of C_rep has settled
on v_int. The charge amplifier's reset is released by a slow ramp at the strobe of the fourth
bit, two trials before done, and done rises 97.5 clock periods after the release of rst_n. The
clock can then be stopped.

The channel takes hits once done is high. Its gain settles more slowly: at tt an 8 fC hit is
6.0 % low 1.75 us after done and 2.6 % low 22 us after done, while the charge amplifier's output
settles to its free operating point (doc/notes/csa-release-settling.md). The code holds until
the next reset, so the cutoff follows temperature and supply drift only through the OTA's own
tracking.

![Power-up, calibration and a 4 fC hit at tt](channel_tt.png)

The plot is made by `doc/plots.py` from the deck of `signoff sim channel --corner tt`. The search
drops the MSB, keeps 8, 4 and 2, drops 1 and ends at code 14, and the 4 fC hit peaks at 30.8 mV.

## Characteristics

Typical values are at tt, 1.2 V, 27 C. The specification's corners are tt, ss at 1.08 V and
-20 C or 85 C with the slow passives, and ff at 1.32 V and -20 C or 85 C with the fast passives.

| parameter | condition | value | limit | run |
|---|---|---|---|---|
| peak for 4 fC | after calibration, tt | 30.8 mV | 25 to 45 mV | `signoff sim channel --corner tt` |
| peak for 4 fC | after calibration, other corners | 23.9 (ff_hot) to 34.7 mV (ff_cold) | 20 to 50 mV | `signoff sim channel --corner C` |
| peaking time | 4 fC, tt | 370 ns | | `signoff sim channel --corner tt` |
| calibration time | tt | 97.5 cycles | at most 120 | `signoff sim channel --corner tt` |
| power | tt, after calibration | 0.36 mW | at most 0.6 mW | `signoff sim channel --corner tt` |
| low-pass cutoff | after calibration, tt | 0.976 MHz (code 14) | 0.94 to 1.06 MHz | `signoff sim cutoff --corner tt` |
| low-pass cutoff | after calibration, other corners | 0.974 to 1.025 MHz | 0.94 to 1.06 MHz | `signoff sim cutoff --corner C`, C = ss_cold, ss_hot, ff_cold, ff_hot |
| low-pass cutoff | uncalibrated, code 16 | 0.72 (ss_hot) to 1.44 MHz (ff_cold) | | `signoff sim cutoff --corner C` |
| ENC | 2 pF, tt | 298.6 e | at most 250 e | `signoff run` |
| ENC | 2 pF, other corners | 242.6 (ff_cold) to 461.8 e (ff_hot) | at most 250 e | `signoff run` |
| INL | 0.5 to 8 fC, tt | 1.70 % FS | at most 1 % FS | `signoff run` |
| INL | 0.5 to 8 fC, other corners | 0.62 (ss_hot) to 4.42 % FS (ff_cold) | at most 1 % FS | `signoff run` |
| 8 fC after the hold release | against the static code, tt | 6.04 % | at most 1 % | `signoff run` |
| 8 fC after the hold release | other corners | 0.09 (ff_hot) to 18.8 % (ss_cold) | at most 1 % | `signoff run` |
| low-pass cutoff | 8 mismatch samples, tt | 0.943 to 1.017 MHz | 0.94 to 1.06 MHz | `signoff sim cutoff --corner tt` |
| PSRR | 1 MHz, tt | 46.4 dB | at least 35 dB | `signoff sim psrr --corner tt` |
| PSRR | 1 MHz, other corners | 35.8 (ff_hot) to 50.2 dB (ff_cold) | at least 35 dB | `signoff sim psrr --corner C` |
| power | other corners | 0.32 to 0.43 mW | | `signoff sim channel --corner C` |
| CSA phase margin | 2 pF detector and the shaper's c_hp and OTA0, tt | 86.4 deg | at least 60 deg | `signoff sim stability --corner tt` |
| CSA phase margin | other corners | 85.4 to 113.2 deg | at least 60 deg | `signoff run` |
| OTA phase margin | unity gain, tt | 86.3 deg | at least 60 deg | `signoff sim stability --corner tt` |
| comparator offset | sigma of 8 samples, tt | 0.66 mV | at most 0.7 mV | `signoff sim comparator --corner tt` |
| comparator delay | 3 mV overdrive, tt | 30 to 35 ns | | `signoff sim comparator --corner tt` |
| DAC range | codes 0 to 31, tt | 3.46 to 17.18 uA (4.96:1) | | `signoff sim dac --corner tt` |
| DAC step | tt | 5.00 to 5.68 % a code | | `signoff sim dac --corner tt` |
| replica offset sensitivity | 5 mV at OTA3, tt | 0.25 % in f_c | | `signoff sim replica --corner tt` |
| divider current | tt | 4.93 uA | | `signoff sim divider --corner tt` |

Rows whose limit is missed at any corner are listed in `signoff/pending` with their best figure.
The design notes in `doc/notes/` give the cause of each.

## Design review figures

These are the figures of the benches that cover the design review (`doc/design_review.rst`), from
`signoff sim BENCH --corner tt` unless a corner is given. Their rows at every corner are not
written yet, so `signoff run` does not run these benches.

| figure | value | bench |
|---|---|---|
| f_c shift for 5 mV at OTA3's input (DR1) | 0.25 % | replica |
| attenuator tail voltage of OTA3 (DR2) | 208 mV, 134 mV at ss_hot | replica |
| voltage across C_rep at the start of a trial (DR3) | 0.7 uV in the block bench, 0.14 mV in the calibration | replica, cutoff |
| integrated ratio at an 8 uA tail, comparator on plate b | 6.56 V_step | replica |
| v_ret against v_int at the end of a trial (DR10) | -2.16 mV | replica |
| comparator offset, sigma of 8 samples (DR4) | 0.66 mV | comparator |
| DAC range and step (DR5) | 4.96:1, 5.00 to 5.68 % a code | dac |
| folded output margin to its ceiling at 8 fC (DR6) | 368 mV | csa |
| step change from the hold release, and pedestal (DR12) | -17.4 mV, 8.6 mV | csa |
| divider tap settling after a 1 us ramp (DR11) | 0.57 us | divider |

## Calibration accuracy

The search compares the voltage that the replica integrates on C_rep over 16 clock periods
with a fixed fraction of vdd. The divider sets (v_int - v_thl)/(v_hi - v_lo) = 31/5. At tt the
replica integrates 6.54 V_step at code 16, and each code step changes f_c by about 2.6 %. The
comparator's input pair draws its channel charge from both inputs when it is clocked, and plate b
moves about 6 mV more than v_thl before the decision, so the search stops at about 6.35 V_step.
The search keeps the largest code whose integrated voltage stays below that, so the result lies
up to one step below the threshold. At ss_hot the replica reads up to 5 % low against the shaper,
and the ratio is chosen to centre the corners.

## Design notes

Design failures met on the way, with their causes and fixes, are kept in `doc/notes/`. The
design review's findings and the bench or row that covers each are in `doc/design_review.rst`.
