# heightshaper datasheet

heightshaper is a pulse-height readout channel for one pixel of a photon-counting X-ray sensor,
in IHP SG13G2 at 1.2 V. A folded-cascode charge-sensitive amplifier integrates the detector
charge on a 50 fF cap_cmim feedback capacitor. A PMOS follower lifts its output by a Vsg, and a
weak-inversion PMOS reset from there into the input carries 0.15 nA at rest and grows
exponentially with a hit, so that the output returns within microseconds. A copy of 336 reset
units drives the same current times C_hp/Cf into the shaper's high-pass node, which cancels the
reset's pole, and a slow servo takes up detector leakage of either sign. A CR-RC² shaper of attenuated gm-C sections turns the step into a semi-Gaussian pulse
whose height above vmid gives the charge. The high-pass time constant is twice the low-pass one,
and each shaper section is two OTA units in parallel. One tail current from a 5-bit DAC sets
every OTA, so one code tunes every time constant. At each power-up a successive-approximation
search sets that code so that a chopped replica of one OTA unit, integrating a fixed step on a
cap_cmim capacitor for 16 clock periods, reaches a threshold taken from the same rppd divider.

The core (the shaper with its replica, 0.275 mm²) is drawn by `layout/core.py`, passes DRC and
LVS, and is simulated from its extracted netlist in every testbench that holds it (channel, cutoff,
psrr, counting, model and stability). The charge amplifier, bias, DAC, divider and comparator are
simulated from their schematics, and the calibration logic (`rtl/cal_sar.sv`) runs in Icarus
through d_cosim behind kit stdcell buffers.

## Sources of the figures

Unless a row says otherwise, every figure comes from the sign-off run of `.ci/run` on a clean
clone of commit 84c5b37, with an empty HOME. That run ended SIGNOFF PASS for the drawn core
(`signoff/heightshaper_core.toml`) and SIGNOFF OPEN for the channel (`signoff/heightshaper.toml`),
and took 3472 s against the 30 minutes that CI is allowed (1795 s for the channel's rows and
1490 s for its planted faults). Everything that failed in it is listed in `signoff/pending`: the
8 fC hit after the release at ff_hot, the model's own cutoff at ff_cold, and the planted divider
fault, which that cutoff row judges and which the sign-off therefore counts as unable to catch
anything. The commit after it only removes two fitting functions that no bench used any more,
with their tests, which `make test` ran. Every plot is drawn by `doc/plots.py` from the tables
that the testbenches wrote in that run (`make plots`).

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
| vmid | input | vdd/2 through up to 10 kohm, from a reference that does not follow vdd | baseline reference of the shaper |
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

After vdd, vmid and iref are valid, rst_n must stay low for at least 5 us, and this holds for every
assertion of rst_n, not only the first. The divider taps settle to 0.1 % within 0.47 to 0.72 us of
a 1 us supply ramp, and the rest of the 5 us covers the bias and vmid. While rst_n is low the
replica's capacitor C_rep is shorted and the charge amplifier is held (csa_hold): its start-up
clamp limits the output, its bias filters are bypassed, and a bank of reset units sets the reset
gate. For the first 2.1 us (ff_hot) to 5.4 us (ss_cold) of hold a boost, timed inside the charge
amplifier, feeds the sink bias with eight times the unit current and takes the clamp's overshoot
out of the input, and the rest of hold settles the reset gate at the unit current. The power-up
figures below are for a 1 us supply ramp. With a 100 us ramp the boost does not run, since hold
rises with vdd, and the high-pass node was up to 53 mV off its rest at the first hit in a
review deck (design review, B2). The logic synchronizes the release in two clock periods and then
runs one trial of 19 clock periods for each bit, MSB first.

| phase of a trial | clock periods | signals |
|---|---|---|
| reset | 2 | rep_reset high, the plates of C_rep shorted |
| integration | 16 | rep_reset low, chop high for the second 8 |
| strobe | 1 | strobe high, plate a on v_int, the comparator clocked half a period in |

Each trial starts with its bit set. The replica integrates the divider's step on C_rep, and at the
strobe the comparator compares plate b with v_thl. The bit is kept when plate b ends above v_thl,
that is when the replica integrated less than its target. csa_hold falls at the strobe of the
third trial, so that the reset gate of the charge amplifier has settled before
done. done rises 97.5 clock periods after the release of rst_n at every corner, and the code then
holds until the next reset. The clock can be stopped once done is high.

![Power-up and calibration at tt](calibration_tt.png)

The plot shows `sequence.txt` of the channel testbench at tt (core view). vdd ramps up in 1 us
and rst_n is released at 6 us. Plate b falls from its reset level during each integration and is
compared with v_thl at each strobe. The search keeps the MSB, drops the four lower bits in turn
and ends at code 16, and done rises at 15.75 us.

After a 1 us supply ramp the channel takes hits once done is high. After a 100 us ramp it is not
ready when done rises, since out's baseline is then still well above vmid, and the wait that it
needs has not been measured. An 8 fC hit 1.75 us after done differs from the same hit
at the static code by 0.066 to 0.879 % at four corners and by 3.474 % at ff_hot, where the limit
of 1 % is missed (signoff/pending). The code is not updated after calibration,
so the cutoff follows temperature and supply drift only through the OTA's own tracking.

## Characteristics

Typical values are at tt, 1.2 V and 27 C. The other corners are ss at 1.08 V with the slow
passives at -20 C (ss_cold) and 85 C (ss_hot), and ff at 1.32 V with the fast passives at -20 C
(ff_cold) and 85 C (ff_hot). The range gives the lowest and highest value over the five corners.
A limit marked "own row" is the project's own, from its design review, and the others are the
specification's.

| parameter | condition | tt | over the corners | limit | bench, view |
|---|---|---|---|---|---|
| peak for 4 fC | after calibration | 38.6 mV | 34.3 (ss_hot) to 43.8 mV (ff_cold) | 25 to 45 mV at tt, 20 to 50 mV | channel, core |
| peaking time | 4 fC after calibration | 437 ns | 429 (ss_cold) to 451 ns (ss_hot) | | channel, core |
| charge gain | 0.5 fC | 9.58 mV/fC | 8.52 (ss_hot) to 10.90 mV/fC (ff_cold) | | channel, core |
| gain at 8 fC | against 0.5 fC | +0.47 % | -0.49 (ff_hot) to +0.47 % (tt) | | channel, core |
| INL | 0.5 to 8 fC, six charges | 0.043 % FS | 0.026 (ss_hot) to 0.198 % FS (ff_hot) | at most 1 % FS | channel, core |
| 8 fC hit 1.75 us after done | against the static code | 0.07 % | 0.07 (tt) to 3.47 % (ff_hot) | at most 1 % (own row), unmet at ff_hot | channel, core |
| calibration time | from the release of rst_n | 97.5 periods | 97.5 periods | at most 120 | channel, core |
| calibrated code | | 16 | 3 (ff_cold) to 29 (ss_hot) | 2 to 29 (own row) | channel, core |
| low-pass cutoff | after calibration | 1.020 MHz | 0.989 (ss_hot) to 1.060 MHz (ff_cold) | 0.94 to 1.06 MHz | channel, core |
| low-pass cutoff | after calibration, 8 mismatch samples at tt | | 0.977 to 1.036 MHz | 0.94 to 1.06 MHz | cutoff, core |
| low-pass peaking | after calibration | 0.097 dB | 0.066 to 0.160 dB | | channel, core |
| ENC | 2 pF, with the pixel counter | 182.0 e | 154.6 (ff_cold) to 238.3 e (ff_hot) | at most 250 e, stretch 180 e | channel, core |
| ENC from .noise alone | 2 pF | 181.3 e | 153.4 (ff_cold) to 237.5 e (ff_hot) | | channel, core |
| output noise | 1 kHz to 100 MHz | 278 uV | 230 (ss_cold) to 406 uV (ff_hot) | | channel, core |
| counter disturbance | 16-bit counter, hits at 1 MHz | 16.2 e | 14.0 (ss_hot) to 19.0 e (ff_hot) | | channel, core |
| supply rejection, core | 1 MHz, at the trimmed code | 45.9 dB | 39.7 (ss_hot) to 49.9 dB (ff_cold) | at least 35 dB, stretch 45 dB | psrr and core_psrr, core |
| vdd rejection, whole channel | 1 MHz, at the calibrated code | 22.5 dB | 20.1 (ss_hot) to 24.0 dB (ff_cold) | at least 20 dB (own row) | channel, core |
| gain from the pixel's vss to out | 1 MHz, detector return on the pixel's vss | 1.30 V/V | 1.28 to 1.33 V/V | | channel, core |
| gain from the pixel's vss to out | 1 MHz, detector return on the board's ground | 24.4 V/V | 21.2 (ss_hot) to 28.4 V/V (ff_cold) | | channel, core |
| power | after calibration | 0.508 mW | 0.443 (ss_cold) to 0.592 mW (ff_hot) | at most 0.6 mW at tt | channel, core |
| model peak against the transistors | 4 fC, at the model's code | 0.72 % | 0.14 (ss_hot) to 2.24 % (ff_hot) | within 3 % | model, model and core |

ENC is the output noise from .noise over 1 kHz to 100 MHz, divided by the charge gain at 1 fC.
ngspice's devices are silent in a transient, so the pixel counter's share is the rms difference
at out between two transients at the calibrated code, one with the counter counting four hits at
1 MHz and one with it idle, on the pixel's supply (2 ohm a rail from the matrix ring and 10 pF of
local MIM decoupling). It is added in quadrature. The result is an estimate from .noise, not a
periodic noise analysis. The stretch goals are missed at three corners for ENC (tt, ss_hot and
ff_hot) and at three for the core's supply rejection (ss_cold, ss_hot and ff_hot). The power limit holds at tt, the only corner where the
specification gives it.

The core's supply rejection comes from a trim search on the core's own .ac, which lands on
codes 1 to 29, close to the channel's calibrated codes. Every supply rejection figure assumes a
quiet vmid. With vmid made as half of the same vdd through 10 kohm, the core's rejection at 1 MHz
is 12.2 to 12.6 dB, and the whole channel's on one vdd 11.9 to 12.5 dB. The whole channel's rejection of vdd
includes the charge amplifier, whose output follows vdd by 0.072 to 0.138 V/V at 1 MHz.

The channel bench also moves vss of the pixel (the channel's vss and vdd together) against the
board's ground at 1 MHz. With the detector's return on the pixel's vss, out follows that bounce by
1.28 to 1.33 V/V, about as much as the bounce itself, since vmid and the whole channel move with
it. With the return on the board's ground the bounce reaches the input through the 2 pF detector
capacitance, csa_out follows it by 35.3 to 43.3 V/V (about Cdet/Cf) and out by 21.2 to 28.4 V/V.
The detector's return must therefore be decoupled to the pixel's vss, next to the channel, and
not taken to the board's ground.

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
8 fC hit. The exponential reset has cleared the 8 fC step by then, and the peak agrees within
0.5 % with the lone 4 fC hit of the counting bench, whose code comes from the trim search and
lies up to two codes away.

![Charge gain and INL](inl.png)

The gains are those that the channel testbench printed at each corner (core view). The INL is each peak's distance from the least-squares line through the six
charges, in percent of the line's value at 8 fC. The gain rises slightly with charge at tt and the
slow corners. At ff_cold it rises 0.12 % up to 4 fC and comes back by 8 fC, and at ff_hot it falls. It changes most at ff_hot, which has the largest INL.

![Output noise density at tt](noise_tt.png)

The density is `noise_density.txt` of the channel testbench at tt (core view), at the calibrated
code with 2 pF at the input.

## Before calibration

Before calibration the logic holds the DAC at code 16, the middle of its range. The spread at
that code shows what the calibration corrects.

| parameter | condition | tt | over the corners | bench, view |
|---|---|---|---|---|
| low-pass cutoff | code 16 | 1.020 MHz | 0.708 (ss_hot) to 1.453 MHz (ff_cold), 2.05:1 | channel, core |
| peaking time | 4 fC, code 16 | 440.5 ns | 319.9 (ff_cold) to 619.1 ns (ss_hot), 1.94:1 | channel, core |

The static run gives 440.5 ns at tt, where the calibrated code is 16 as well, against 437.1 ns for
the 4 fC hit of the calibration run, which follows an 8 fC hit by 4 us and is printed on a
coarser time step. At ss_hot the search ends at code 29, where the cutoff is 0.989 MHz, and at
ff_cold at code 3, where it is 1.060 MHz, at the edge of the limit.

![Low-pass cutoff against code](cutoff_code.png)

The curves are the model bench's Gm of one OTA unit at every code through the real bias and DAC,
scaled to the cutoff at code 16 that the channel testbench measures at the same corner. The dots
mark the calibrated codes. The cutoff grows 4.6 to 5.9 % a code (DAC steps, dac bench). The
calibrated codes of the sign-off run keep two codes free at each end of the DAC's range. At ss_hot
a calibration whose last trials end at the comparator's switching point can end one code higher
and leave only one code free (Calibration accuracy).

## Counting

The channel is built for photon counting. Detector leakage of either sign up to 5 nA, hit rates of
hundreds of kcps and over-range hits leave the next hit within the rows below. The counting bench
finds its code by the trim search of the psrr bench and runs the static channel there.

| parameter | condition | tt | over the corners | limit | bench, view |
|---|---|---|---|---|---|
| 4 fC peak with leakage | 5 nA into and out of the input, against no leakage, larger error | 0.44 % | 0.32 (ff_cold) to 0.47 % (ss_hot) | at most 2 % (own row) | counting, core |
| 4 fC peaks at 333 kcps | twelve hits 3 us apart, each peak from out just before it, worst of the last five against a lone hit | 0.28 % | 0.05 (ff_hot) to 0.36 % (ss_hot) | at most 1 % (own row) | counting, core |
| 4 fC hit 20 us after 80 fC | against a lone hit | 0.005 % | 0.001 (ff_cold) to 0.061 % (ss_hot) | at most 1 % (own row) | counting, core |
| baseline step | code moved by one from the trimmed code | 0.023 mV | 0.014 (ss_cold) to 0.030 mV (ss_hot) | at most 0.2 mV (own row) | counting, core |

The rate row measures each peak from out just before it. Out's baseline sags with the hits' mean
current (steady baseline shift in `doc/counting_records.md`), so a fixed threshold, which sees each
peak from out's level before the train, reads more. Measured that way, the worst of the last five
of the twelve hits is 0.71 % (tt), 0.40 % (ss_hot) and 4.75 % (ff_hot) off the first, in runs on the
charge amplifier with 150 fF on its folded output.

The records of `make counting-records` (a Poisson train at 1 Mcps, the baseline against rate, ENC
with leakage, recovery against over-range charge and the leakage servo's time constant) are in
`doc/counting_records.md`.

Two limits remain. The reset only sources current into the input, so a step of leakage against
the signal, or the end of sustained flux after the servo has taken up the hits' mean current,
drives csa_out to its floor until the slow servo follows, which takes milliseconds (design review
K7 and K10). No row covers that step yet, and the counting rows were run without mismatch samples
(design review K4), both listed in `signoff/pending`.

## Recovery from an over-range hit

An 80 fC hit saturates the charge amplifier. The exponential reset then carries microamperes and
brings the output back within microseconds, and the copy into the high-pass node cancels its
effect at out, so a hit 20 us later reads within the counting row above.

| parameter | condition | tt | over the corners | bench, view |
|---|---|---|---|---|
| recovery | 80 fC, csa_out back within 1 mV of its level before the hit | 14.5 us | 7.0 (ff_hot) to 22.1 us (ss_hot) | csa, schematic |
| csa_out step | 80 fC | 489 mV | 441 (ss_hot) to 528 mV (ff_cold) | csa, schematic |
| csa_out after calibration | 11.5 us after the release of hold, against a channel never held | -26 mV | -72 (ff_cold) to -11 mV (ff_hot) | csa, schematic |

The charge amplifier in the csa testbench drives the shaper's two-unit high-pass as its load.

## Stability and start-up

| loop | condition | tt | over the corners | limit | bench, view |
|---|---|---|---|---|---|
| charge amplifier | static channel, 2 pF detector, codes 0 and 31 | 67.7 deg | 64.6 (ss_cold) to 69.4 deg (ss_hot) | at least 60 deg | stability, core |
| charge amplifier | static channel, codes 0 and 31 and held at code 16 | 67.7 deg | 64.6 (ss_cold) to 69.4 deg (ss_hot) | at least 60 deg (own row) | stability, core |
| charge amplifier | static channel at the calibrated code | 71.0 deg | 67.8 (ff_cold) to 73.8 deg (ss_hot) | at least 60 deg (own row) | channel, core |
| charge amplifier, held | during calibration, codes 0 and 31, the shaper's high-pass as load | 81.9 deg | 78.9 (ss_cold) to 83.9 deg (ff_hot) | at least 60 deg (own row) | csa, schematic |
| leakage servo | loop broken at its output current, 5 nA into and out of the input | 78.7 deg | 75.5 (ss_hot) to 90.4 deg (ff_hot) | at least 60 deg (own row) | stability, schematic |
| worst OTA unit | unity gain with its own capacitor, tails of codes 0 and 31 | 85.8 deg | 84.6 (ff_cold) to 86.7 deg (ss_hot) | at least 60 deg | stability, schematic |
| replica return buffer | C_rep on its output | 74.1 deg | 71.7 (ff_hot) to 79.4 deg (ss_cold) | at least 60 deg (own row) | replica_buffer, schematic |
| OTA bias after supply ramps | 1 us and 100 us ramps, against the operating point | 100 % | 100 % | 97 to 103 % | startup, schematic |

The charge amplifier's loop is taken in the static channel, with the core from its extraction,
the other blocks from their schematics, the detector and 100 fF on out. It is cut between the
amplifier's output and the net of the feedback, the clamp and the core, and its gain is taken by
Middlebrook's voltage and current injections, which are exact whatever the impedances on either
side. The margin rises with the code, so codes 0 and 31 bound the calibrated code. Held at code 16
the margin is 69.0 (ss_cold) to 74.9 deg (ff_hot), and at ff_hot that operating point is the end
of a 40 us transient, since gmin and source stepping find none there. The crossover lies at 9.7 to
16.3 MHz.

Without leakage the servo's loop gain stays below one (its peak is -47 dB at tt and -19 dB at
ff_hot), so it has no crossover. The baseline servo on the high-pass node crosses over below a
kilohertz and has no row of its own. The held loop is checked in the rest of hold, not in the
boost at its start (design review, B7).

## Block figures

| figure | tt | over the corners | limit | bench, view |
|---|---|---|---|---|
| comparator offset, sigma of 8 samples | 0.60 mV | | at most 0.7 mV (own row) | comparator, schematic |
| DAC current, code 31 over code 0 | 5.21 | 5.18 to 5.23 | at least 4.5 (own row) | dac, schematic |
| DAC step between adjacent codes | 4.81 to 5.88 % | 4.59 to 5.88 % | 4 to 6 % (own rows) | dac, schematic |
| divider settling to 0.1 % after a 1 us ramp | 0.59 us | 0.47 to 0.72 us | at most 5 us (own row) | divider, schematic |
| voltage across C_rep at the start of a trial | 0.097 mV | 0.082 to 0.115 mV | at most 1 mV (own row) | channel, core |
| cutoff shift for 5 mV at the replica OTA | 0.26 % | 0.24 to 0.39 % (ss_hot) | at most 0.5 % (own row) | replica, schematic |
| charge amplifier margin to its ceiling at 8 fC | 314 mV | 274 (ss_cold) to 458 mV (ff_hot) | at least 50 mV (own row) | csa, schematic |

The block testbenches were run at the crossings of the specification's ranges that these corners
do not hold with an earlier charge amplifier (Crossings of the specification's ranges). They have
not been rerun with the present one.

## Calibration accuracy

The search compares the voltage that the replica integrates on C_rep over 16 clock periods with a
fixed fraction of vdd. The divider sets (v_int - v_thl)/(v_hi - v_lo) = 30/5. The comparator's
input pair draws its channel charge from both inputs when it is clocked, and plate b moves about
6 mV more than v_thl before the decision. The drawn core's wiring adds about 3.5 % of C_rep to
its plates (design note "Replica plate wiring in the drawn core"), and the ratio is chosen to
centre the extracted core's calibrated cutoff. Each code step changes the cutoff by 4.6 to 5.9 %,
and the search keeps the largest code whose integrated voltage stays below the threshold, so the
result lies up to one step below it. The comparator decides slowly near its switching point. Its
latch nodes part 43 to 46 ns after the comparator clock with plate b 2 mV from the switching point,
48 to 52 ns at 1 mV and 58 to 64 ns at 0.1 mV (tt, ss_cold and ff_hot, with plate b on 6 pF, the
channel's divider and the buf_2 clock buffer), while the logic reads cmp at the next rising edge,
50 ns after that clock. When plate b ends that close to v_thl, the bit takes the previous trial's
decision, and the result can be one code above. A whole-channel calibration at
ss_hot with a 1 us ramp, rst_n released 5 us after it, 2 ohm rails and the clock through 50 ohm
ended so at code 30, where the sign-off run gives 29, and its cutoff stayed within the limit. The
calibrated cutoff spans 0.989 to 1.060 MHz over the corners, and at ff_cold it sits at the upper
edge of the limit.

## Logic

| figure | result | limit | bench |
|---|---|---|---|
| failures of the self-checking testbench around the model | 0 | 0 | logic |
| unknown outputs after reset in Icarus, RTL and synthesised netlist | 0 | 0 | logic |
| setup slack, slow and fast corners with 5 % derate | 18.08 ns (slow), 19.10 ns (fast) | at least 0 ns | flow |
| hold slack, slow and fast corners with 5 % derate | 0.80 ns (slow), 0.20 ns (fast) | at least 0 ns | flow |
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

The figures below are from the sign-off run (model bench, model and core views). Every row is met
at every corner, except the model's own cutoff at ff_cold, where its calibration ends at code 3
with 1.061 MHz against 1.06 MHz, as the transistor channel's does with 1.0598 MHz.

| corner | model code | model peak | transistor peak | peak error | cutoff error | peaking error | leakage error | recovery error |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 38.72 mV | 38.45 mV | 0.72 % | 0.17 % | 0.96 % | 1.15 % | 0.78 % |
| ss_cold | 18 | 35.26 mV | 35.08 mV | 0.51 % | 0.12 % | 0.71 % | 0.88 % | 0.55 % |
| ss_hot | 30 | 34.07 mV | 34.11 mV | 0.14 % | 0.12 % | 0.16 % | 0.20 % | 0.02 % |
| ff_cold | 3 | 44.12 mV | 43.64 mV | 1.11 % | 0.11 % | 0.91 % | 1.53 % | 1.11 % |
| ff_hot | 17 | 43.66 mV | 42.70 mV | 2.24 % | 0.17 % | 1.35 % | 2.05 % | 2.18 % |

The limits are 3 % for the peak, the cutoff and the peaking time, and 5 % for the peaks with
leakage and after 80 fC. The model's charge amplifier follows the exponential reset, its
pole-zero copy into the shaper's high-pass node and the slow leakage servo, with every parameter
but the servo's speed fitted by the model bench. Its low-pass is a second-order section behind a
first-order lag of 19 to 33 ns, fitted together, which holds the excess phase of the transistor
low-pass. It does not model the start-up boost. The records
on the model (INL in 0.1 fC steps, the cutoff over temperature at a fixed code, and 1000 channels
with mismatch) are make targets, and their results are in `doc/model.md`.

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
