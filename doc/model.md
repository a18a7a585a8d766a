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
| cmp | logic | comparator decision into `calibration`, which a testbench may force |

## Equations

Every state is advanced by forward Euler with a fixed step Δt (`time_step`), and each block
updates on the same tick from the values of the tick before. Voltages are taken above their
operating points. The collected charge Q_in raises the voltage v_f on Cf, which the reset
drains, and the amplifier output v_csa follows it through the loop's pole.

    v_f(t + Δt) = v_f + csa_gain ΔQ_in − Δt v_f / csa_decay       (v_f = 0 while csa_hold is high)
    dv_csa/dt = (v_f − v_csa) / csa_rise

Each shaper section is `shaper_units` OTA units in parallel, whose output current at the code
in use is

    i(v) = shaper_units (gm v + gm2 v² + gm3 v³)

OTA0 loads hp as a resistor to vmid, OTA1 drives C_lp1 and OTA2 drives C_out.

    (c_hp + c_hp_node) dv_hp/dt = c_hp dv_csa/dt + i(−v_hp)
    c_lp1 dv_lp1/dt = i(v_hp − v_out)
    c_out dv_out/dt = i(v_lp1 − v_out)

The replica integrates while rep_reset and strobe are low, and is cleared while rep_reset is
high. The chop swaps the OTA's inputs and C_rep's plates together, so the step keeps its sign,
while the OTA's offset V_os and its even-order term change theirs. With i_1 the current of one
unit (the sum above without `shaper_units`),

    c_rep dv_rep/dt = replica_gain i_1(V_step + V_os)            (chop low)
    c_rep dv_rep/dt = −replica_gain i_1(−V_step + V_os)          (chop high)

Plate b ends at v_int − v_rep and is compared with v_thl = v_int − V_th. On each rising edge of
compare the comparator decides

    cmp = (V_th − v_rep + comparator_kick > comparator_offset)

and cal_sar keeps the trial bit while cmp is high, that is while the replica falls short.

For a Butterworth check, the low-pass has ω0 = G/√(c_lp1 c_out) and Q = √(c_out/c_lp1) with
G = shaper_units gm, and the high-pass has τ_hp = (c_hp + c_hp_node)/G.

## Parameters

The file holds one `name value` pair a line, in SI units, and `#` starts a comment. A missing
name stops the model with `$fatal`.

| name | unit | meaning | measured by the model bench |
|---|---|---|---|
| time_step | s | Euler step, 0.25 ns | set by the bench |
| csa_gain | V/C | step at csa_out per collected charge | exponential fit to csa_out from 0.15 to 1.5 µs after a 4 fC hit, extrapolated to the hit |
| csa_rise | s | charge amplifier's rise | time to 63 % of that step |
| csa_decay | s | reset's decay | the same fit |
| shaper_units | | OTA units a shaper section | count of the first integrator's units in `spice/shaper.sp` |
| c_hp, c_hp_node | F | high-pass coupling and hp to ground | fit of v(hp)/v(csa_out), 10 kHz to 2 MHz |
| c_lp1, c_out | F | first and second integrator | fit of v(out)/v(hp), 10 kHz to 2 MHz |
| c_rep | F | integration capacitor | unit count of `spice/replica.sp` times one cap_cmim unit |
| replica_gain | | integrated voltage against gm V_step 16 T / c_rep | one replica trial |
| replica_offset | V | replica OTA's offset | 0 (mismatch draws only) |
| divider_step | V | v_hi − v_lo | the replica trial |
| divider_threshold | V | v_int − v_thl | the replica trial |
| comparator_kick | V | change of plate b against v_thl from the compare edge to 5 ns after it | the replica trial |
| comparator_offset | V | comparator's input offset | 0 (mismatch draws only) |
| gm_k, gm2_k, gm3_k | S, S/V, S/V² | one OTA unit at code k, k = 0 to 31 | cubic fit of the output current from −150 to 150 mV |

## Model bench

The command bench `model` (`benches/model.py`) builds the parameter file at the corner that the
sign-off gives, from the blocks that it lists in `cell`, the core extracted:

1. One OTA unit fed by the bias block, the DAC through kit buffers and the core's tail diode,
   swept at every code, gives gm, gm2 and gm3. The same deck measures one cap_cmim unit and
   the divider's taps.
2. The static channel runs one replica trial, timed as cal_sar times it, at the code that an
   ideal replica would reach, then a 4 fC hit whose step and decay at csa_out give the charge
   amplifier's figures with its real load.
3. At the code that this trial predicts, the .ac of the static channel gives the high-pass and
   the low-pass, each fitted to its ideal section in Levy's form with Sanathanan-Koerner
   weighting, and a second replica trial gives replica_gain, the taps and the comparator's kick.
   The fitted time constants become capacitances referred to gm at that code.
4. The model runs in Icarus: calibration by cal_sar, then a 4 fC hit 2 µs after done.
5. The static channel at the model's code takes the same hit.

It prints the model's code, its 4 fC peak `peak_mv`, the model's cutoff `fc_mhz` at its code,
the transistor peak `transistor_peak_mv` and `peak_error_pct`, and leaves `model.txt`,
`pulse_model.txt` and `pulse_transistor.txt` (time from the hit in s, volts above the baseline)
in its run folder. It takes 66 to 84 s a corner.

| row | figure | limit |
|---|---|---|
| model_match | model.peak_error_pct | at most 3 % (specification) |
| model_peak | model.peak_mv | 20 to 50 mV, the main function's limits |
| model_cutoff | model.fc_mhz | 0.94 to 1.06 MHz, the cutoff's limits |

The planted fault `divider_unit_length` types one divider unit 60 µm long. The model reads the
changed taps, calibrates to code 0 and gives 0.641 MHz at tt, so model_cutoff fails.

### Results

`signoff sim signoff/heightshaper.toml model --corner C`, extracted core, commit f821a31. The
sign-off run of `.ci/run` on a clean clone of commit 1338d26 printed the same figures at every
corner, and its channel bench found the channel codes below.

| corner | model code | channel code | model peak | transistor peak | peak error | model cutoff |
|---|---|---|---|---|---|---|
| tt | 16 | 16 | 37.711 mV | 38.143 mV | 1.133 % | 0.968 MHz |
| ss_cold | 19 | | 33.894 mV | 34.352 mV | 1.336 % | 1.005 MHz |
| ss_hot | 30 | 31 | 33.529 mV | 34.016 mV | 1.433 % | 0.992 MHz |
| ff_cold | 4 | 4 | 42.222 mV | 42.885 mV | 1.544 % | 0.979 MHz |
| ff_hot | 17 | | 41.445 mV | 42.050 mV | 1.439 % | 0.981 MHz |

The model peaks 1.1 to 1.5 % low at every corner and within 4 ns of the transistors' peaking
time. Its cutoff runs about 3 % below the transistors' at the same code (0.945 against 0.972 MHz
at code 15 at tt, from the low-pass fit and from the same .ac), because the extracted low-pass
carries excess phase that a second-order section cannot hold, and the fit trades it against the
magnitude near the cutoff. The transistor peak is taken at a static code, so it does not hold the settling after the
hold release that the channel bench's own 4 fC hit sees at ss_cold.

## Use

    iverilog -g2012 -o build/model.vvp -c model/sources.f model/model_run.sv
    cd FOLDER_WITH_MODEL_TXT && vvp -n /path/to/build/model.vvp +charge=4

`model/sources.f` lists the model's sources with `rtl/cal_sar.sv`, and every bench that compiles
the model reads it. The testbench tops sit beside the model and are not in that list.
`model/model_run.sv` releases rst_n after 1 µs, waits for done, and prints the code, the
calibration cycles and the peak of one hit. A parameter file for a corner comes from
`signoff sim signoff/heightshaper.toml model --corner C`, in
`build/signoff/heightshaper.sim.model/spec/model/C/model.txt`.

## Records

The records are make targets, each starting from model bench runs of its own.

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

The model's cutoff runs 2.9 % below the transistors' at the same code (see the model bench's
results), and the 56 channels below 0.94 MHz come from that offset together with the spread.
Scaled by that factor, one channel of the 1000 falls outside the window, at 0.9399 MHz. The
eight samples bound each sigma only to about a quarter of its value, and the charge amplifier's
feedback capacitor is drawn without mismatch, so the gain spread holds the shaper's alone.
