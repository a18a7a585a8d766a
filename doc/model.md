# Real-number model

The real-number model describes one channel by its state equations, so that the chip team can
simulate many pixels in SystemVerilog. It holds the charge amplifier, the CR-RC² shaper with
its Gm set by the DAC code, the chopped replica integrating over 16 clock periods, the divider's
step and threshold and the comparator. The calibration logic `rtl/cal_sar.sv` runs unchanged
inside it as `calibration`, so the model powers up, calibrates and takes hits like the channel.
Every number comes from a parameter file written by the model bench at one corner, and none is
fixed in the model.

The model is `model/heightshaper.sv` (module `heightshaper_model`) with one block a file:
`charge_amplifier.sv`, `shaper.sv`, `replica.sv` and `comparator.sv`. It compiles with
`iverilog -g2012` together with `rtl/cal_sar.sv`.

## Ports

| port | direction | description |
|---|---|---|
| clk | input | calibration clock, 10 MHz |
| rst_n | input | active-low reset, calibration starts at its release |
| done | output | calibration finished |
| code[4:0] | output | DAC code in use |
| out | output, real | shaper output above its baseline, in volts |

| name | kind | description |
|---|---|---|
| PARAMETERS | parameter, string | parameter file, `model.txt` unless given |
| hit(charge_fc) | task | detector charge in fC, collected at the current time |
| leak(current) | task | detector leakage in A into the input from the current time; leakage set before the first tick is taken into the operating point |
| cmp | logic | comparator decision into `calibration`, which a testbench may force |

## Equations

Every state is advanced by forward Euler with a fixed step Δt (`time_step`), and each block
updates on the same tick from the values of the tick before. Voltages are taken above their
operating points. The collected charge Q_in and the leakage I_leak raise the voltage v_f on Cf
(csa_gain is 1/Cf). The reset, the over-range clamp and the leakage servo drain it, and the
amplifier output v_csa follows it through the loop's pole up to the ceiling of the folded stage.

    dv_f/dt = csa_gain (dQ_in/dt + I_leak − i_r(v_csa) − i_clamp(v_csa) − i_servo)
    dv_csa/dt = (v_f − v_csa) / csa_rise,   v_csa ≤ csa_ceiling

A PMOS source follower lifts csa_out to cz. The reset is a long PMOS in weak inversion from cz
into the input, beside a sink of its standing current I_0 (`reset_current`), so that it carries
I_0 at rest and I_0 exp(Δcz / n U_T) under a step. Its slope s (`reset_slope`) is n U_T referred
to csa_out. N copies of the reset (`pole_zero_ratio`), each with its own sink, feed the shaper's
high-pass node. The follower's bias I_f (`follower_current`) feeds the reset and every copy, so
one unit carries at most I_f/(1 + N).

    i_r(v) = I_0 (exp(min(v / s, ln(I_f / ((1 + N) I_0)))) − 1)
    i_pz = N i_r(v_csa)

The copies see the same cz as the reset, so the current into hp follows the reset's current at
every amplitude below the ceiling. It cancels the undershoot that C_hp couples from the reset's
decay when N equals c_hp csa_gain (C_hp/Cf). The small-signal decay of csa_out is
τ_f = s/(csa_gain I_0). A negative s stands for a reset that saturates forward,
I_0 (1 − exp(−v/|s|)), and a large s for a linear one. I_f = 0 leaves the reset unlimited.

The servo has two slow integrators of cz against its reference, each with a built-in offset
v_os (`servo_offset`). One drives a source that drains Cf while csa_out stays above v_os, the
other a sink that charges Cf while csa_out stays below −v_os. Each output device is in weak
inversion and is off at its rail (u = 0).

    du_+/dt = servo_rate (v_csa − v_os),      u_+ ≥ 0
    du_−/dt = −servo_rate (v_csa + v_os),     u_− ≥ 0
    i_servo = servo_current ((exp(u_+ / servo_slope) − 1) − (exp(u_− / servo_slope) − 1))

The clamp from csa_out to the input conducts above its turn-on.

    i_clamp(v) = clamp_conductance max(0, v − clamp_level)

The amplifier starts at its operating point with the leakage of its first tick. Without a servo
the reset carries the leakage at a standing csa_out of s ln(1 + I_leak/I_0). With a servo,
csa_out stands at v_os or −v_os and the servo takes the rest. While csa_hold is high, v_f is held
at zero and the servo keeps its state. Note that the circuit parks the servo's outputs at their
rails during hold instead, so that after a power-up with leakage it acquires the leakage over the
servo's own time, while the model starts with the servo settled, as the static channel's
operating point does.

Note that the exponential and a large clamp_conductance make the equation for v_f stiff. Forward
Euler stays stable while Δt csa_gain di/dv is well below 1 for every conductance in it, which the
follower's limit keeps true for the reset (at most I_f/((1 + N) s), about 0.2 µS).

Each shaper section is `shaper_units` OTA units in parallel, whose output current at the code
in use is

    i(v) = shaper_units (gm v + gm2 v² + gm3 v³)

OTA0 loads hp as a resistor to vmid, OTA1 drives C_lp1 and OTA2 drives C_out, and out follows
the second integrator's node lp2 through a first-order lag.

    (c_hp + c_hp_node) dv_hp/dt = c_hp dv_csa/dt + i(−v_hp) + i_pz
    c_lp1 dv_lp1/dt = i(v_hp − v_lp2)
    c_out dv_lp2/dt = i(v_lp1 − v_lp2)
    lowpass_lag dv_out/dt = v_lp2 − v_out

The lag holds the transistor low-pass's excess phase, which a second-order section can only trade
against its magnitude. At ff_cold the measured low-pass has 238 ns of group delay at 10 kHz, a
second-order section with the same cutoff and fitted Q 207 ns, and the fitted section behind a
33 ns lag 239 ns (model bench at ff_cold, 200 fF charge amplifier).

The replica integrates while rep_reset and strobe are low, and is cleared while rep_reset is
high. The chop swaps the OTA's inputs and C_rep's plates together, so the step keeps its sign,
while the OTA's offset V_os and its even-order term change theirs. With i_1 the current of one
unit (the sum above without `shaper_units`),

    c_rep dv_rep/dt = g_rep i_1(V_step + V_os)            (chop low)
    c_rep dv_rep/dt = −g_rep i_1(−V_step + V_os)          (chop high)

The replica's gain g_rep is a straight line in the code k, through its value at replica_code.

    g_rep(k) = replica_gain + replica_gain_slope (k − replica_code)

Plate b ends at v_int − v_rep and is compared with v_thl = v_int − V_th. On each rising edge of
compare the comparator decides

    cmp = (V_th − v_rep + comparator_kick > comparator_offset)

and cal_sar keeps the trial bit while cmp is high, that is while the replica falls short.

A state of the amplifier, the shaper or the replica that is not finite stops the model with
`$fatal`. Beyond the point where its slope falls to zero, the cubic of a shaper section would
turn back into a negative conductance, so the section's input is held at that point, as the tail
current holds the real OTA. The point can lie below the ceiling (0.45 V at code 4 at ff_cold,
against a ceiling of 0.69 V), but never within the range of the fit. The replica's OTA sees only
the step and its offset, and keeps the plain cubic.

For a Butterworth check, the low-pass has ω0 = G/√(c_lp1 c_out) and Q = √(c_out/c_lp1) with
G = shaper_units gm, behind its lag, and the high-pass has τ_hp = (c_hp + c_hp_node)/G.

## Parameters

The file holds one `name value` pair a line, in SI units, and `#` starts a comment. A missing
name stops the model with `$fatal`.

| name | unit | meaning | measured by the model bench |
|---|---|---|---|
| time_step | s | Euler step, 0.25 ns | set by the bench |
| csa_gain | V/C | step at csa_out per collected charge, as the high-pass node sees it | amplitude A and time constant τ of hp's decay from 0.1 to 0.6 µs after a 4 fC hit, as A (τ − csa_rise)/(k τ) per charge, with k = c_hp/(c_hp + c_hp_node). csa_out's own step, from the reset's law below extrapolated to the hit, is printed as `csa_step_mv_per_fc` |
| csa_rise | s | charge amplifier's rise | time for csa_out to reach 63 % of its extrapolated step |
| csa_ceiling | V | highest csa_out above its rest | an 80 fC hit 6.5 µs after the 4 fC one, highest csa_out within 0.6 µs |
| reset_slope | V | s, the reset's n U_T referred to csa_out, negative for a reset that saturates forward | fit of the reset's law to csa_out from 0.15 to 6 µs after the 4 fC hit, over trial slopes of 10 mV to 10 V of either sign; 1000 V where a plain exponential fits best, which keeps the reset linear within 0.03 % up to the ceiling |
| reset_current | A | reset's standing current I_0 | \|s\|/(csa_gain τ_f), with τ_f from the same fit |
| follower_current | A | follower's bias I_f, shared by the reset and its copies | (1 + N)(r/csa_gain + I_0), with r the fall rate of csa_out through 50 to 80 % of its ceiling after the 80 fC hit, where r is below half of what the exponential allows there; 0 (no limit) otherwise |
| pole_zero_ratio | | N, reset units into hp per reset unit into the input | in `spice/csa.sp`, the total width of the PMOS devices from cz with the reset's gate, other than the reset, over the reset's own (the PMOS from cz into in); they must have the same length; 0 without a reset from cz |
| servo_offset | V | v_os, each servo integrator's built-in offset | mean of the standing shifts of csa_out for +5 and −5 nA at the input (operating points of the static channel at the fit's code), where each is below half of what the reset alone would need; 0 (no servo) otherwise |
| servo_rate | 1/s | servo integrators' Gm/C | not measured: a crossover at 5 nA 20 times below 1/τ_f, that is g_r/(20 τ_f) over 5 nA/servo_slope with g_r the reset's conductance at v_os; 0 without a servo |
| servo_current | A | scale of the servo's output devices at their rails | not measured: 1 fA; 0 without a servo |
| servo_slope | V | n U_T of the servo's output devices | not measured: 0.035 |
| clamp_level | V | over-range clamp's turn-on above rest | csa_ceiling |
| clamp_conductance | S | clamp's conductance above its turn-on | 0 (no clamp) |
| shaper_units | | OTA units a shaper section | count of the first integrator's units in `spice/shaper.sp` |
| c_hp, c_hp_node | F | high-pass coupling and hp to ground | fit of v(hp)/v(csa_out) to (g + k s τ)/(1 + s τ), 10 kHz to 2 MHz, with k = c_hp/(c_hp + c_hp_node); g is the pole-zero copies' conductance over G, which the model holds in its own equation, and the bench prints it (`highpass_floor`) beside the model's N I_0/(s G) (`pole_zero_floor`) |
| c_lp1, c_out | F | first and second integrator | Q from the fit of v(out)/v(hp), 10 kHz to 2 MHz, to a second-order section behind a first-order lag, ω0 such that the section and the lag together have the -3 dB point of the same response |
| lowpass_lag | s | excess phase of the low-pass | the real pole of the same fit |
| c_rep | F | integration capacitor | unit count of `spice/replica.sp` times one cap_cmim unit |
| replica_gain | | integrated voltage against the model's own drive at replica_code, offset and curvature included | straight line through replica trials at three codes |
| replica_gain_slope | 1/code | change of replica_gain per code | the same line |
| replica_code | | code of the shaper's fit, where replica_gain holds | the bench's prediction |
| replica_offset | V | replica OTA's input offset | the replica's OTA beside the unit, inputs at the mean of v_hi and v_lo, output held at v_int, at replica_code |
| divider_step | V | v_hi − v_lo | the replica trial |
| divider_threshold | V | v_int − v_thl | the replica trial |
| comparator_kick | V | change of plate b against v_thl from the compare edge to 5 ns after it | the replica trial |
| comparator_offset | V | comparator's input offset | the comparator bench's own deck (`benches/comparator.sp`) at the corner |
| gm_k, gm2_k, gm3_k | S, S/V, S/V² | one OTA unit at code k, k = 0 to 31 | cubic fit of the output current from −150 to 150 mV |

## Model bench

The command bench `model` (`benches/model.py`) builds the parameter file at the corner that the
sign-off gives, from the blocks that it lists in `cell`, the core extracted:

1. One OTA unit fed by the bias block, the DAC through kit buffers and the core's tail diode,
   swept at every code, gives gm, gm2 and gm3. Beside it, the replica's OTA takes the same input
   step with its inputs at the mean of v_hi and v_lo and its output held at v_int, as the chopper
   and the return buffer bias it, and its current's zero gives the replica's offset at every code.
   The same deck measures one cap_cmim unit and the divider's taps.
2. The comparator bench's own deck (`benches/comparator.sp`) runs at the corner and gives the
   comparator's offset. It must resolve 3 mV, or the bench fails.
3. The static channel runs one replica trial, timed as cal_sar times it, at the code that an
   ideal replica would reach, then a 4 fC hit whose decay at csa_out gives the reset's law with
   its real load and whose decay at hp gives the step as the shaper sees it, then an 80 fC hit
   that gives
   csa_out's ceiling and its fall from there. Along the reset's law 1 − exp(−v/s) decays as
   exp(−t/τ_f), so each trial slope gives τ_f from a straight line through its logarithm, and the
   slope whose decay fits csa_out best is refined by golden-section search.
4. At the code that this trial predicts, the .ac of the static channel gives the high-pass and
   the low-pass, the high-pass fitted to its ideal section and the low-pass to a second-order
   section behind a first-order lag, both in Levy's form with Sanathanan-Koerner weighting, and
   the low-pass's -3 dB point. The fitted time constants become capacitances referred to gm at
   that code, with the low-pass's natural frequency set so that its cutoff at the fitted Q and lag
   is the measured one. Operating points of the static channel at the same code
   with 0 and ±5 nA at the input give csa_out's standing shifts, from which the servo's offset is
   taken.
5. Replica trials at that code and at codes 4 below and above it (kept inside 0 to 31) each give
   the integrated voltage over the model's own drive at that code, with the offset and the cubic,
   and a straight line through the three gives replica_gain and its slope. The trial at the
   fit's code gives the taps and the comparator's kick.
6. The model runs in Icarus: calibration by cal_sar, then a 4 fC hit 2 µs after done. A copy of
   its shaper at the code found is then driven with a 1 mV sine, and the secant method on the
   gain of out over hp finds its -3 dB point. Three more runs calibrate and take the 4 fC hit
   with +5 nA and with −5 nA of leakage from the start, and 20 µs after an 80 fC hit. Each must
   reach the same code.
7. The static channel at the model's code gives the .ac of out over hp and takes the same hit,
   and then the same three cases as the counting bench runs them (the leakage from the
   operating point on).

Peaking times are taken at the vertex of the parabola through the largest sample and its two
neighbours, and the transistor pulse is timed from the middle of its 2 ns detector pulse. The
bench prints the model's code, its 4 fC peak `peak_mv`, its cutoff `fc_mhz` measured on the
model (and `fc_equation_mhz` from its parameters), its peaking time `peaking_ns`, the fitted
amplifier parameters, the peaks with leakage and after 80 fC, the transistors' figures at the
same code and the five errors. Every peak of the last three cases is taken above out just before
the hit, and their errors are in % of the transistors' lone 4 fC peak, because a blinded
channel's own peak can be near zero. The bench leaves `model.txt`, `pulse_model.txt`,
`pulse_transistor.txt` (time from the hit in s, volts above the baseline),
`lowpass_transistor.txt` and the logs of every run in its run folder. It takes 10 to 15 minutes
a corner on a shared machine, of which the 30 µs amplifier transient and the transistors' 80 fC
case take about half.

| row | figure | limit |
|---|---|---|
| model_match | model.peak_error_pct | at most 3 % (specification) |
| model_peak | model.peak_mv | 20 to 50 mV, the main function's limits |
| model_cutoff | model.fc_mhz | 0.94 to 1.06 MHz, the cutoff's limits |
| model_cutoff_match | model.cutoff_error_pct | at most 3 % |
| model_peaking_match | model.peaking_error_pct | at most 3 % |
| model_leakage_match | model.leakage_error_pct | at most 5 %, the worse of +5 and −5 nA |
| model_recovery_match | model.recovery_error_pct | at most 5 % |

The 4 fC peak does not depend on Gm/C once the charge and the ratios of the time constants are
fixed, so model_match cannot see a wrong shaping time, and the last two rows are there for it.
Because the model's natural frequency is taken from the transistors' cutoff at the fit's code,
model_cutoff_match checks the scaling to the calibrated code and the model's own equations, not
the fit. model_peaking_match compares two independent pulses.

The planted fault `divider_unit_length` types one divider unit 60 µm long. The model reads the
changed taps, calibrates to code 0 and gives 0.641 MHz at tt, so model_cutoff fails.

### Results

`signoff sim signoff/heightshaper.toml model --corner C --samples 0` at commit d164bb4, with the
charge amplifier of the new feedback (level-shifted exponential reset, pole-zero copy into pz,
leakage servo and baseline servo), the core extracted and the other blocks from their schematics.
At ff_hot the bench failed at that commit: csa_out falls to or below its rest within the reset's fit window (0.15 to 6 µs after the 4 fC hit), where the reset's law has no value, so no figure was made there. The fit now stops where csa_out first falls below 2 % of its step (commit after d164bb4), which on that run's trace gives τ_f = 0.64 µs, but the bench has not been run at ff_hot since.

| corner | model code | model peak | transistor peak | peak error | model cutoff | cutoff error | peaking error | leakage error | recovery error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 38.625 mV | 38.413 mV | 0.552 % | 0.9991 MHz | 0.047 % | 0.956 % | 1.201 % | 0.587 % |
| ss_cold | 19 | 34.956 mV | 34.922 mV | 0.097 % | 1.0347 MHz | 0.132 % | 1.060 % | 0.523 % | 0.131 % |
| ss_hot | 31 | 34.197 mV | 34.270 mV | 0.214 % | 1.0434 MHz | 0.232 % | 1.851 % | 0.638 % | 0.161 % |
| ff_cold | 4 | 43.636 mV | 43.169 mV | 1.082 % | 1.0188 MHz | 0.098 % | 1.594 % | 1.628 % | 1.084 % |

The fitted amplifier:

| corner | csa_gain | csa_out's step | s | I_0 | I_f | N | v_os | csa_out ceiling | hp floor, fitted and model's |
|---|---|---|---|---|---|---|---|---|---|
| tt | 18.896 mV/fC | 19.785 mV/fC | 38.05 mV | 486 pA | 3.44 µA | 336 | 27.41 mV | 485.0 mV | 0.0781, 0.0838 |
| ss_cold | 17.239 mV/fC | 17.998 mV/fC | 31.36 mV | 352 pA | 3.63 µA | 336 | 22.71 mV | 459.1 mV | 0.0596, 0.0644 |
| ss_hot | 17.017 mV/fC | 17.540 mV/fC | 45.64 mV | 591 pA | 2.87 µA | 336 | 35.55 mV | 420.1 mV | 0.0710, 0.0756 |
| ff_cold | 21.092 mV/fC | 23.616 mV/fC | 34.28 mV | 547 pA | 3.67 µA | 336 | 22.32 mV | 531.4 mV | 0.1039, 0.1117 |

The peaks with leakage and after 80 fC, model against transistors:

| corner | +5 nA | −5 nA | 20 µs after 80 fC |
|---|---|---|---|
| tt | 38.995 / 38.534 mV | 38.410 / 38.265 mV | 38.643 / 38.418 mV |
| ss_cold | 35.200 / 35.017 mV | 34.826 / 34.841 mV | 34.980 / 34.934 mV |
| ss_hot | 34.565 / 34.346 mV | 34.022 / 34.120 mV | 34.229 / 34.284 mV |
| ff_cold | 43.985 / 43.283 mV | 43.346 / 43.040 mV | 43.641 / 43.173 mV |

The model's csa_gain is the step that hp sees, 3 to 11 % below csa_out's own extrapolated step
(see the note on the model's 4 fC peak against the new feedback). Its I_0 follows from that gain
and the fitted decay, so the model's floor at hp runs 6 to 8 % above the one fitted to the
transistors' .ac, which the pulse does not see. The model calibrates to the top code at ss_hot,
because the replica's gain falls by about 0.5 % a code near the top of the DAC. Its pulse peaks
1 to 2 % earlier than the transistors'.

Against the earlier charge amplifier with the weak-inversion reset and its recovery diode, which
the model has no path for, the model bench (commits b33e4cf and f4ad7e2) met the five rows of the
4 fC pulse at every corner and missed the leakage and recovery rows at four, by 15 to 59 % and
62 to 100 % (see the note on the model against the charge amplifier with the weak-inversion
reset).

The planted fault `shaper_output_capacitor`, applied to a copy of commit f4ad7e2 and run at tt
as above, gave a model peak within 0.032 % of the transistors' (model_match met), a model cutoff
of 0.9093 MHz against 0.9983 MHz (8.918 %), and a pulse peaking 17.476 % late, so
model_peaking_match, model_cutoff_match and model_cutoff fail. It was not run again at d164bb4.

## Use

    iverilog -g2012 -o build/model.vvp -c model/sources.f model/model_run.sv
    cd FOLDER_WITH_MODEL_TXT && vvp -n /path/to/build/model.vvp +charge=4

`model/sources.f` lists the model's sources with `rtl/cal_sar.sv`, and every bench that compiles
the model reads it. The testbench tops sit beside the model and are not in that list.
`model/model_run.sv` releases rst_n after 1 µs, waits for done, and prints the code, the
calibration cycles, the peak and peaking time of one hit above out just before it, and the -3 dB
point of a copy of the shaper at that code.

| plusarg | default | effect |
|---|---|---|
| +charge=FC | 4 | charge of the measured hit |
| +pulse=FILE | pulse_model.txt | the pulse's table |
| +leakage=A | 0 | leakage at the input from the start |
| +over_range=FC | 0 (none) | an earlier hit, 2 µs after done |
| +gap_us=US | 20 | time from the earlier hit to the measured one |
| +no_cutoff | | leaves out the -3 dB point |
 `model/model_inl.sv` is the top of the INL record. A parameter file for a corner comes from
`signoff sim signoff/heightshaper.toml model --corner C`, in
`build/signoff/heightshaper.sim.model/spec/model/C/model.txt`.

## Records

The records are make targets, each starting from model bench runs of its own. The results below
come from the model bench of commits d78bcb6 and 3cd97cf, before the low-pass took its natural
frequency from the measured cutoff and before the replica's gain law, its offsets and the
ceiling, and they have not been rerun since.

| target | runs |
|---|---|
| `make model-inl` | the model bench at the five corners, then 76 hits from 0.5 to 8 fC in 0.1 fC steps on the model, 20 µs apart |
| `make model-temperature` | the model bench at tt and 1.2 V at -20, 0, 27, 55 and 85 C (`records/temperature.toml`), then the model's cutoff at the code found at 27 C and at each temperature's own code |
| `make model-mismatch` | the comparator bench's and the cutoff bench's fixed-seed samples at tt and the model bench at tt, then 1000 channels calibrating side by side |

### INL

INL is the largest distance of the peaks from their least-squares line, in % of the line at
8 fC (`make model-inl`, commit d78bcb6).

| corner | code | gain at 0.5 fC | gain at 8 fC | INL |
|---|---|---|---|---|
| tt | 16 | 9.444 mV/fC | 9.411 mV/fC | 0.054 % |
| ss_cold | 19 | 8.515 mV/fC | 8.428 mV/fC | 0.160 % |
| ss_hot | 30 | 8.459 mV/fC | 8.300 mV/fC | 0.296 % |
| ff_cold | 4 | 10.582 mV/fC | 10.527 mV/fC | 0.080 % |
| ff_hot | 17 | 10.383 mV/fC | 10.341 mV/fC | 0.067 % |

The model's charge amplifier is linear, with its decay taken at its 4 fC value, so the model's
INL holds the OTAs' curvature alone and is not an estimate of the channel's. The transistor
channel's gain at 8 fC against 0.5 fC runs from -2.1 % to +1.4 % over the corners (datasheet),
against -1.9 % to -0.3 % in the model.

### Cutoff over temperature

The model bench at tt and 1.2 V at five temperatures (`make model-temperature`, commit d78bcb6)
gives one OTA unit's Gm and the model's low-pass cutoff at code 16, the code that the model
calibrates to at 27 C. Calibrated at each temperature, the model holds the cutoff within 0.956
to 0.973 MHz. A channel calibrated at 27 C and left at code 16 drifts by about -0.30 % per
kelvin, and leaves the 0.94 to 1.06 MHz window below about -3 C and above about 37 C.

| temperature | gm at code 16 | cutoff at code 16 | calibrated code | cutoff after calibration | peak error |
|---|---|---|---|---|---|
| -20 C | 30.26 µS | 1.113 MHz | 11 | 0.971 MHz | 1.274 % |
| 0 C | 28.52 µS | 1.051 MHz | 13 | 0.973 MHz | 1.209 % |
| 27 C | 26.24 µS | 0.968 MHz | 16 | 0.968 MHz | 1.133 % |
| 55 C | 24.02 µS | 0.887 MHz | 19 | 0.956 MHz | 1.100 % |
| 85 C | 21.84 µS | 0.809 MHz | 23 | 0.959 MHz | 1.165 % |

### Many channels with mismatch

Each of 1000 channels takes the tt parameter file with its own draw of mismatch, and all
calibrate side by side and take a 4 fC hit. The spreads come from fixed-seed samples at tt. The
comparator's offset sigma is that of the comparator bench's eight samples. The cutoff bench
measures each of its eight samples at code 16 (the low-pass f0 and Q, τ_hp f0, and the
replica's integrated ratio), and their relative sigmas set the draws of the shaper's Gm/C, its
Q, its τ_hp ω0, and the replica's Gm/C against the shaper's. The comparator and cutoff benches
ran at commit f821a31 and the model bench at commit 3cd97cf, with the same commands as
`make model-mismatch`, and the model used a 1 ns step.

| spread drawn | sigma |
|---|---|
| comparator offset | 0.660 mV |
| shaper Gm/C (f0 at code 16) | 0.712 % |
| low-pass Q | 0.679 % |
| τ_hp ω0 | 0.777 % |
| replica Gm/C against the shaper's | 0.968 % |

| result, 1000 channels | value |
|---|---|
| calibrated code | 14 to 17 (6, 353, 612 and 29 channels) |
| model cutoff, mean and sigma | 0.960 MHz, 1.34 % |
| model cutoff, range | 0.914 to 0.999 MHz |
| model cutoff outside 0.94 to 1.06 MHz | 56 channels, all low |
| gain at 4 fC, mean and sigma | 9.450 mV/fC, 0.54 % |
| gain at 4 fC, range | 9.267 to 9.602 mV/fC |

The model's cutoff then ran 2.9 % below the transistors' at the same code, and the 56 channels
below 0.94 MHz come from that offset together with the spread.
Scaled by that factor, one channel of the 1000 falls outside the window, at 0.9399 MHz. The
eight samples bound each sigma only to about a quarter of its value, and the charge amplifier's
feedback capacitor is drawn without mismatch, so the gain spread holds the shaper's alone.
