# heightshaper datasheet

heightshaper is a pulse-height readout channel for one pixel of a photon-counting X-ray sensor,
in IHP SG13G2 at 1.2 V. A folded-cascode charge-sensitive amplifier integrates the detector
charge on a 50 fF cap_cmim feedback capacitor, which a weak-inversion MOS reset discharges
slowly. A CR-RC² shaper of attenuated gm-C sections turns the step into a semi-Gaussian pulse
whose height above vmid gives the charge. The high-pass time constant is twice the low-pass one,
and each shaper section is two OTA units in parallel. One tail current from a 5-bit DAC sets
every OTA, so one code tunes every time constant. At each power-up a successive-approximation
search sets that code so that a chopped replica of one OTA unit, integrating a fixed step on a
cap_cmim capacitor for 16 clock periods, reaches a threshold taken from the same rppd divider.

The core (the shaper with its replica, 0.275 mm²) is drawn by `layout/core.py`, passes DRC and
LVS, and is simulated from its extracted netlist in the channel, cutoff and psrr testbenches. The
charge amplifier, bias, DAC, divider and comparator are simulated from their schematics, and the
calibration logic (`rtl/cal_sar.sv`) runs in Icarus through d_cosim behind kit stdcell buffers.

## Sources of the figures

Unless a row says otherwise, every figure comes from the sign-off run of `.ci/run` on a clean
clone of commit 1338d26. That run ended SIGNOFF PASS for the drawn core
(`signoff/heightshaper_core.toml`) and SIGNOFF OPEN for the channel (`signoff/heightshaper.toml`),
with the one miss listed in `signoff/pending`, in 1408 s. Every plot is drawn by `doc/plots.py`
from the tables that the testbenches wrote in that run (`make plots`). The channel's figures
are the same as in the earlier sign-off run of commit 5afa29e, since no circuit changed between
the two.

The view column names what was simulated.

| view | blocks |
|---|---|
| core | the core from its extracted layout (capacitance only), the other blocks from their schematics, the logic under d_cosim |
| schematic | every block from its schematic |
| model | the real-number SystemVerilog model of the channel |

## Pins

| pin | direction | range | description |
|---|---|---|---|
| in | input | 0.5 to 8 fC of electrons in the linear range | detector node, 2 pF detector capacitance to vss |
| out | output | baseline at vmid, at most 86 mV above it at 8 fC | shaper output, loaded by at most 100 fF |
| vmid | input | vdd/2 through up to 10 kohm | baseline reference of the shaper |
| iref | input | 10 uA, with 10 Mohm or more in parallel | reference current into an NMOS diode |
| clk | input | 10 MHz, 1 ns edges, 50 ohm source | needed during calibration only |
| rst_n | input | logic levels of vdd | active low, calibration starts at its release |
| done | output | logic levels of vdd | high once calibration has finished |
| code4 to code0 | output | logic levels of vdd | DAC code in use, code4 is the MSB |
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C | shared with the pixel's counter |

The calibration logic connects to the channel through the pins below, and each of them meets a
kit buffer (sg13g2_buf_1, or sg13g2_buf_2 for the comparator clock) inside the channel.

| pin | direction at the channel | signal |
|---|---|---|
| clk_l, rst_l, cmp_l | output | buffered clock, reset and comparator decision for the logic |
| done_l, hold_l | input | done and the charge amplifier's hold (csa_hold) |
| compare_l, strobe_l | input | comparator clock and the replica's read phase |
| rep_reset_l, chop_l | input | replica capacitor reset and chopper phase |
| c4_l to c0_l | input | DAC code |

## Power-up and calibration

After vdd, vmid and iref are valid, rst_n must stay low for at least 5 us. The divider taps settle
to 0.1 % within 0.47 to 0.72 us of a 1 us supply ramp, and the rest of the 5 us covers the bias
and vmid. While rst_n is low the replica's capacitor C_rep is shorted and the charge amplifier's
reset is held fully on (csa_hold). The logic synchronizes the release in two clock periods and
then runs one trial of 19 clock periods for each bit, MSB first.

| phase of a trial | clock periods | signals |
|---|---|---|
| reset | 2 | rep_reset high, the plates of C_rep shorted |
| integration | 16 | rep_reset low, chop high for the second 8 |
| strobe | 1 | strobe high, plate a on v_int, the comparator clocked half a period in |

Each trial starts with its bit set. The replica integrates the divider's step on C_rep, and at the
strobe the comparator compares plate b with v_thl. The bit is kept when plate b ends above v_thl,
that is when the replica integrated less than its target. csa_hold falls at the strobe of the
third trial, so that the reset gate of the charge amplifier has finished its slow ramp before
done. done rises 97.5 clock periods after the release of rst_n at every corner, and the code then
holds until the next reset. The clock can be stopped once done is high.

![Power-up and calibration at tt](calibration_tt.png)

The plot shows `sequence.txt` of the channel testbench at tt (core view). vdd ramps up in 1 us
and rst_n is released at 6 us. Plate b falls from its reset level during each integration and is
compared with v_thl at each strobe. The search keeps the MSB, drops the four lower bits in turn
and ends at code 16, and done rises at 15.75 us.

The channel takes hits once done is high. An 8 fC hit 1.75 us after done differs from the same hit
at the static code by 0.055 to 0.64 % over the corners. The code is not updated after calibration,
so the cutoff follows temperature and supply drift only through the OTA's own tracking.

## Characteristics

Typical values are at tt, 1.2 V and 27 C. The other corners are ss at 1.08 V with the slow
passives at -20 C (ss_cold) and 85 C (ss_hot), and ff at 1.32 V with the fast passives at -20 C
(ff_cold) and 85 C (ff_hot). The range gives the lowest and highest value over the five corners.
A limit marked "own row" is the project's own, from its design review, and the others are the
specification's.

| parameter | condition | tt | over the corners | limit | bench, view |
|---|---|---|---|---|---|
| peak for 4 fC | after calibration | 38.1 mV | 28.2 (ss_cold) to 43.0 mV (ff_cold) | 25 to 45 mV at tt, 20 to 50 mV | channel, core |
| peaking time | 4 fC after calibration | 441 ns | 430 (ss_hot) to 448 ns (ff_hot) | | channel, core |
| charge gain | 0.5 fC | 9.51 mV/fC | 8.52 (ss_hot) to 10.69 mV/fC (ff_cold) | | channel, core |
| gain at 8 fC | against 0.5 fC | +0.4 % | -2.1 (ss_cold) to +1.4 % (ff_hot) | | channel, core |
| INL | 0.5 to 8 fC, six charges | 0.018 % FS | 0.018 (tt) to 0.53 % FS (ss_cold) | at most 1 % FS | channel, core |
| 8 fC hit 1.75 us after done | against the static code | 0.24 % | 0.055 (ff_hot) to 0.64 % (ss_cold) | at most 1 % (own row) | channel, core |
| calibration time | from the release of rst_n | 97.5 periods | 97.5 periods | at most 120 | channel, core |
| calibrated code | | 16 | 4 (ff_cold) to 31 (ss_hot) | | channel, core |
| low-pass cutoff | after calibration | 0.998 MHz | 0.996 (ff_hot) to 1.042 MHz (ss_hot) | 0.94 to 1.06 MHz | channel, core |
| low-pass cutoff | after calibration, 8 mismatch samples at tt | | 0.959 to 1.003 MHz | 0.94 to 1.06 MHz | cutoff, core |
| low-pass peaking | after calibration | 0.077 dB | 0.067 to 0.114 dB | | channel, core |
| ENC | 2 pF, with the pixel counter | 180.2 e | 148.7 (ff_cold) to 231.7 e (ss_hot) | at most 250 e, stretch 180 e | channel, core |
| ENC from .noise alone | 2 pF | 179.5 e | 147.5 (ff_cold) to 231.2 e (ss_hot) | | channel, core |
| output noise | 1 kHz to 100 MHz | 274 uV | 227 (ss_cold) to 351 uV (ff_hot) | | channel, core |
| counter disturbance | 16-bit counter, hits at 1 MHz | 16.2 e | 14.4 (ss_cold) to 19.1 e (ff_hot) | | channel, core |
| supply rejection, core | 1 MHz, at the trimmed code | 44.8 dB | 38.6 (ss_hot) to 44.8 dB (tt) | at least 35 dB, stretch 45 dB | psrr and core_psrr, core |
| supply rejection, whole channel | 1 MHz, at the calibrated code | 23.1 dB | 20.7 (ss_hot) to 26.0 dB (ss_cold) | at least 20 dB (own row) | channel, core |
| power | after calibration | 0.504 mW | 0.457 (ss_cold) to 0.610 mW (ss_hot) | at most 0.6 mW at tt | channel, core |
| model peak against the transistors | 4 fC, at the model's code | 1.13 % | 1.13 (tt) to 1.54 % (ff_cold) | within 3 % | model, model and core |

ENC is the output noise from .noise over 1 kHz to 100 MHz, divided by the charge gain at 1 fC.
ngspice's devices are silent in a transient, so the pixel counter's share is the rms difference
at out between two transients at the calibrated code, one with the counter counting four hits at
1 MHz and one with it idle, on the pixel's supply (2 ohm a rail from the matrix ring and 10 pF of
local MIM decoupling). It is added in quadrature. The result is an estimate from .noise, not a
periodic noise analysis. The stretch goals are missed at three corners for ENC and at every
corner for the core's supply rejection. The power limit holds at tt, the only corner where the
specification gives it.

The core's supply rejection comes from a trim search on the core's own .ac, which lands on
codes 3 to 29, close to the channel's calibrated codes. The whole channel's rejection includes
the charge amplifier, whose output follows vdd by 0.046 to 0.082 V/V at 1 MHz.

The sign-off extracts the core with capacitance only. `make core-rc` runs the same trim search
and rejection on an extraction with wire resistance as well (`records/core_rc.toml`), and prints
the current of every OTA tail at the trim code. The table is from that run on commit 169dfa1
(R+C extraction). Every corner meets the limit of 35 dB, and the stretch goal of 45 dB is missed
at ss_cold, ss_hot and ff_hot.

| corner | trim code | cutoff at the code | attenuator tails along the row | core tails along the row | rejection at 1 MHz |
|---|---|---|---|---|---|
| tt | 16 | 1.008 MHz | 6.946 to 7.019 uA (1.04 %) | 7.560 to 7.634 uA (0.98 %) | 45.55 dB |
| ss_cold | 17 | 1.000 MHz | 6.488 to 6.563 uA (1.15 %) | 6.987 to 7.070 uA (1.18 %) | 44.31 dB |
| ss_hot | 30 | 1.003 MHz | 10.446 to 10.526 uA (0.77 %) | 14.165 to 14.329 uA (1.15 %) | 38.93 dB |
| ff_cold | 1 | 0.998 MHz | 3.494 to 3.523 uA (0.83 %) | 3.981 to 4.011 uA (0.76 %) | 46.96 dB |
| ff_hot | 17 | 1.010 MHz | 7.942 to 8.016 uA (0.92 %) | 8.739 to 8.814 uA (0.85 %) | 44.49 dB |

The percentage is the spread of the seven tails of a kind (six shaper units and the replica)
against their mean.

![4 fC pulses after calibration](pulse_4fc.png)

The pulses are `charge_4fc.txt` of the channel testbench's static 4 fC run at the calibrated
code of each corner (core view). The baseline is the mean of out over the 0.2 us before the hit.

The 4 fC peak in the table above is the hit of the calibration run, which comes 4 us after an
8 fC hit. At ss_cold it reads 28.2 mV, against 34.4 mV for the same hit alone at the same code
(the pulse plot), because the reset has hardly drained the 8 fC step by then and the charge
amplifier compresses near the top of its output range. A static run of the channel at ss_cold
and code 19 with 8 fC at 1 us and 4 fC at 5 us gave 26.6 mV, with csa_out reaching 0.528 V from
its 0.341 V baseline (design note "Pile-up at the charge amplifier's output at ss_cold"). At ss_hot
the calibration run's hit reads 2.4 % below the hit alone (33.2 against 34.0 mV), and at the
other corners the two agree within 0.2 %.

![Charge gain and INL](inl.png)

The gains are those that the channel testbench printed at each corner (core view). The INL is each peak's distance from the least-squares line through the six
charges, in percent of the line's value at 8 fC. The gain falls with charge at the slow corners
and rises at tt and the fast ones. It changes most at ss_cold, which has the largest INL.

![Output noise density at tt](noise_tt.png)

The density is `noise_density.txt` of the channel testbench at tt (core view), at the calibrated
code with 2 pF at the input.

## Before calibration

Before calibration the logic holds the DAC at code 16, the middle of its range. The spread at
that code shows what the calibration corrects.

| parameter | condition | tt | over the corners | bench, view |
|---|---|---|---|---|
| low-pass cutoff | code 16 | 0.998 MHz | 0.707 (ss_hot) to 1.393 MHz (ff_cold), 1.97:1 | channel, core |
| peaking time | 4 fC, code 16 | 438.6 ns | 321.9 (ff_cold) to 611.1 ns (ss_hot), 1.90:1 | channel, core |

The static run gives 438.6 ns at tt, where the calibrated code is 16 as well, against 441 ns for
the 4 fC hit of the calibration run, which follows an 8 fC hit by 4 us and is printed on a
coarser time step. At ss_hot the search ends at the top code, 31, where the cutoff is 1.042 MHz,
inside the limit.

![Low-pass cutoff against code](cutoff_code.png)

The curves are the model bench's Gm of one OTA unit at every code through the real bias and DAC,
scaled to the cutoff at code 16 that the channel testbench measures at the same corner. The dots
mark the calibrated codes. The cutoff grows about 2.6 % a code, and the DAC's range covers the
spread of the corners with one code left at ss_hot.

## Recovery from an over-range hit

An 80 fC hit saturates the charge amplifier. Its output then returns at the rate that the
weak-inversion reset discharges the feedback capacitor, and hits that arrive before it has
returned sit on its tail.

| parameter | condition | tt | over the corners | bench, view |
|---|---|---|---|---|
| recovery | 80 fC, csa_out back within 1 mV of its level before the hit | 356 us | 104 us (ff_hot) to 1.28 ms (ss_cold) | csa, schematic |
| csa_out step | 80 fC | 539 mV | 322 (ss_cold) to 768 mV (ff_hot) | csa, schematic |

The charge amplifier in the csa testbench drives the shaper's two-unit high-pass as its load.
Recovery is slowest at the cold corners, where the reset passes the least current, and takes
1195 us at ss, -20 C, 1.08 V with the fast passives (Crossings of the specification's ranges,
Results). No limit applies to it.

## Stability and start-up

| loop | condition | tt | over the corners | limit | bench, view |
|---|---|---|---|---|---|
| charge amplifier | 2 pF detector, the shaper's high-pass as load | 78.1 deg | 76.4 (ss_cold) to 81.3 deg | at least 60 deg | stability, schematic |
| charge amplifier, held | reset fully biased during calibration | 77.4 deg | 75.5 (ff_hot) to 78.7 deg | at least 60 deg (own row) | csa, schematic |
| reset-gate replica loop | lower of free and held | 81.9 deg | 79.8 (ff_cold) to 86.4 deg | at least 60 deg (own row) | csa, schematic |
| worst OTA unit | unity gain with its own capacitor, tails of codes 0 and 31 | 86.3 deg | 84.8 (ff_hot) to 86.8 deg | at least 60 deg | stability, schematic |
| replica return buffer | C_rep on its output | 74.1 deg | 71.7 (ff_hot) to 79.4 deg | at least 60 deg (own row) | replica_buffer, schematic |
| OTA bias after supply ramps | 1 us and 100 us ramps, against the operating point | 100 % | 100 % | 97 to 103 % | startup, schematic |

## Block figures

| figure | tt | over the corners | limit | bench, view |
|---|---|---|---|---|
| comparator offset, sigma of 8 samples | 0.66 mV | | at most 0.7 mV (own row) | comparator, schematic |
| DAC current, code 31 over code 0 | 4.96 | 4.94 to 4.97 | at least 4.5 (own row) | dac, schematic |
| DAC step between adjacent codes | 5.00 to 5.68 % | 4.91 to 5.69 % | 4 to 6 % (own rows) | dac, schematic |
| divider settling to 0.1 % after a 1 us ramp | 0.59 us | 0.47 to 0.72 us | at most 5 us (own row) | divider, schematic |
| voltage across C_rep at the start of a trial | 0.097 mV | 0.082 to 0.113 mV | at most 1 mV (own row) | channel, core |
| cutoff shift for 5 mV at the replica OTA | 0.18 % | 0.18 to 0.84 % (ss_hot) | at most 0.5 % (own row), unmet at ss_hot | replica, schematic |
| charge amplifier margin to its ceiling at 8 fC | 368 mV | 109 (ss_cold) to 656 mV | at least 50 mV (own row) | csa, schematic |

The replica's offset row is missed at ss_hot, where the replica OTA's output cascode leaves
saturation and the two chopped halves differ (design note "Replica offset and tracking at
ss_hot"). It is listed in `signoff/pending`. The block testbenches were also run at the crossings
of the specification's ranges that these corners do not hold, and every row held there (Crossings
of the specification's ranges).

## Calibration accuracy

The search compares the voltage that the replica integrates on C_rep over 16 clock periods with a
fixed fraction of vdd. The divider sets (v_int - v_thl)/(v_hi - v_lo) = 30/5. The comparator's
input pair draws its channel charge from both inputs when it is clocked, and plate b moves about
6 mV more than v_thl before the decision. The drawn core's wiring adds about 3.5 % of C_rep to
its plates (design note "Replica plate wiring in the drawn core"), and the ratio is chosen to
centre the extracted core's calibrated cutoff. Each code step changes the cutoff by about 2.6 %,
and the search keeps the largest code whose integrated voltage stays below the threshold, so the
result lies up to one step below it. At ss_hot the replica reads about 2 to 4 % low against the
shaper and the search ends at the top code (design note "Replica offset and tracking at ss_hot").

## Logic

| figure | result | limit | bench |
|---|---|---|---|
| failures of the self-checking testbench around the model | 0 | 0 | logic |
| unknown outputs after reset in Icarus, RTL and synthesised netlist | 0 | 0 | logic |
| setup slack, slow and fast corners with 5 % derate | 18.08 ns (slow), 19.08 ns (fast) | at least 0 ns | flow |
| hold slack, slow and fast corners with 5 % derate | 0.80 ns (slow), 0.21 ns (fast) | at least 0 ns | flow |
| routing violations | 0 | 0 | flow |

The logic is `rtl/cal_sar.sv`, taken through Yosys and the stock OpenROAD flow with sg13g2_stdcell
at a 10 MHz clock. Its registers, the testbench's cases and the flow are described in
`doc/logic.md`.

## Real-number model

`model/heightshaper.sv` models the channel by its state equations, with cal_sar running inside
it, for simulations of many pixels. Its parameters come from the model bench, which
characterises the blocks at the corner that the sign-off gives. The model calibrates, and at the
code that it finds it is compared with the transistor channel on the 4 fC peak (within 3 %, the
specification's row), on its low-pass cutoff and the pulse's peaking time (within 3 % each), and
on the 4 fC peak with ±5 nA of leakage and 20 µs after an 80 fC hit (within 5 % of the lone
peak).

The figures below are from `signoff sim` of the model bench (view core) at commit d164bb4, with
the charge amplifier of the new feedback. At ff_hot the bench failed in its fit of the reset, because
csa_out falls to its rest within the fit's window, and gave no figure.

| corner | model code | model peak | transistor peak | peak error | cutoff error | peaking error | leakage error | recovery error |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 38.63 mV | 38.41 mV | 0.55 % | 0.05 % | 0.96 % | 1.20 % | 0.59 % |
| ss_cold | 19 | 34.96 mV | 34.92 mV | 0.10 % | 0.13 % | 1.06 % | 0.52 % | 0.13 % |
| ss_hot | 31 | 34.20 mV | 34.27 mV | 0.21 % | 0.23 % | 1.85 % | 0.64 % | 0.16 % |
| ff_cold | 4 | 43.64 mV | 43.17 mV | 1.08 % | 0.10 % | 1.59 % | 1.63 % | 1.08 % |

The model's charge amplifier follows the new feedback (an exponential reset from a follower,
its pole-zero copies into the shaper's high-pass node and a slow leakage servo), with every
parameter but the servo's speed fitted by the model bench. The sign-off run of commit 1338d26
found model codes 16, 19, 30, 4 and 17 at tt, ss_cold, ss_hot, ff_cold and ff_hot, with the
earlier charge amplifier. The records on the model (INL in 0.1 fC steps, the cutoff over
temperature at a fixed code, and 1000 channels with mismatch) are make targets, and their
results are in `doc/model.md`.

## Layout

![The drawn core](core_layout.png)

The picture is drawn by `layout/picture.py` from the core's GDS (`make picture`). The OTA units
sit in one row under the wiring channel. The tail diode and the replica's OTA are placed in the
middle of that row, with the replica's switches and return buffer beside them and three of the
shaper's OTA units on each side, so that no tail is far from the diode that it mirrors.

The capacitor array above the channel holds the units of C_hp, the first integrator's capacitor,
C_out and C_rep about one common centroid. C_rep's ten units sit in the middle of the two middle
rows with C_out's ten on either side, so C_rep is matched to C_out, to which its ratio is set.
C_rep's plates come down on two spines in the column gap beside its first unit, straight above
the replica's switches, which keeps their wiring as small as in an array of its own (design note
"Replica plate wiring in the drawn core"). The return buffer's capacitors sit to the right of the
array.

The supplies run along the channel as 5 um Metal4 straps (vss twice, vdd once), joined to each
block's 1.2 um Metal3 supply spine by via arrays, and the vdd and vss pins are placed on the
straps in the middle of the row. Inside each OTA a ground spine runs between every two of its
port spines (vtn, out, inn, inp) and between the ports and the attenuator's tail, and the
substrate and well taps are placed between matched groups, never inside one. The core measures
0.275 mm². It passes DRC, LVS and the project's own rule script (`layout/rules.py`).

## Plots

The plots are generated by `doc/plots.py` from the tables that the testbenches write into a
sign-off build folder, and none is edited by hand. `make plots` draws them from
`build/signoff/heightshaper` after `make signoff`. A plot whose input is missing makes the script
fail.

| plot | input in spec/ of the build folder |
|---|---|
| calibration_tt.png | channel/tt/sequence.txt |
| pulse_4fc.png | channel/CORNER/charge_4fc.txt |
| inl.png | the gains and inl_pct in channel/CORNER/command.log |
| noise_tt.png | channel/tt/noise_density.txt |
| cutoff_code.png | gm_0 to gm_31 in the model bench's parameter file in model/CORNER, fc_raw_mhz, code and fc_mhz in channel/CORNER/command.log |
