# CSA reset, hold release and start-up clamp

The charge amplifier's feedback network (csa_feedback in spice/csa.sp) held a 60 fF feedback
capacitor when this note was written, a weak-inversion NMOS reset (1 x 3 um) whose gate comes from a
replica loop (reset_gate), a start-up clamp that acts only while hold is high, and a PMOS recovery
diode. In normal operation the reset sets the output's operating point and discharges the capacitor
with R_f Cf of about 17 us at tt. The capacitor was later reduced to 50 fF for the ENC at ss_hot
(note "ENC at ss_hot and the feedback capacitor"), which puts R_f Cf near 14 us at tt. During calibration, hold raises the replica current forty times, so
the output reaches its operating point within the hold and the gate ramps back after it.

## What was seen

On the channel bench the first cut (40 fF, 7 units of C_hp) gave an INL of 1.70 % at tt and 4.42 % at ff_cold, an 8 fC
peak after the hold release that was 6.0 % (tt) to 18.8 % (ss_cold) off the static one, and at
ff_hot a charge gain that rose by 9 % from 0.5 to 4 fC.

## Causes

The start-up clamp conducted outside hold. Its gate was csa_out and its source the input, and
its drain was held up only by the off PMOS switch, a short device that leaks. In an operating
point with hold low the clamp passed 25 pA into the input at tt and 762 pA at ff_hot, where the
input sits only 0.16 V above vss. This current had to leave through the reset, which therefore
sat far from zero bias (csa_out 82 mV below the input at ff_hot), and the clamp's own conduction
grew with the step, which bent the gain at 8 fC.

At ss_cold a held reset with 0.5 uA of hold current passed less than a nanoampere, so after the
supply ramp the output came down at about 10 mV/us. In the channel's calibration run csa_out was still 85 mV above the input
when hold fell, and the 8 fC hit 1.75 us after done, followed by the 4 fC hit 4 us later, drove
the amplifier node toward its ceiling.

The remaining current into the input is the input device's gate current, which flows from its
drain (the folded node) to its gate. It is 20 pA at tt, 118 pA at ff_cold and 409 pA at ff_hot,
and about 3 pA in the other direction at ss_cold. A weak-inversion reset that carries a current
I from the input to the output has a conductance of at least I/U_T, whatever its gate voltage, so
at ff_hot R_f cannot exceed about 75 Mohm (R_f Cf about 4.5 us).

## Fix

| change | reason |
|---|---|
| clamp gate switched: follows csa_out through an NMOS pass device while hold is high, pulled to vss otherwise | no path from csa_out into the input outside hold |
| clamp 0.5 x 10 um, drain on csa_out instead of the leaking PMOS switch | about 3 uA at start-up, 30 pA at ff_hot when off |
| hold current 2 uA instead of 0.5 uA | output at its operating point before the release at ss_cold |
| replica current 55 nA instead of 27 nA | recovery from large hits, R_f Cf near 17 us at tt |
| PMOS diode from csa_out to the input, well on vdd | clears hits that saturate the output, off within the 8 fC range |
| reset gate replica as its own cell | the csa bench opens its loop to print its phase margin |

The csa bench now also prints the recovery after an 80 fC hit (recovery_us, csa_out back within
1 mV), csa_out's offset from its free operating point at the release of a hold that started
with a 1 us supply ramp (startup_offset_mv) and 11.5 us later (release_offset_mv), the replica
loop's phase margin free and held (rgate_pm_deg, the lower one), and the CSA loop's phase margin
with hold high (csa_held_pm_deg).

## Results

Channel bench (`signoff sim`, schematic, no mismatch). The rows marked before are the feedback
network of the main branch with 60 fF and 14 units of C_hp; the ff corners were not run there.
The release hit comes 11.5 us after rst_n, which is 1.75 us after done.

| corner | code | inl_pct | release_error_pct | peak_mv | enc_quiet_e |
|---|---|---|---|---|---|
| tt, before | 14 | 0.619 | 2.432 | 31.96 | 284.4 |
| tt | 14 | 0.028 | 0.182 | 32.41 | 283.1 |
| ss_cold, before | 16 | 0.251 | 11.685 | 17.07 | 265.3 |
| ss_cold | 16 | 0.234 | 0.151 | 26.58 | 265.6 |
| ff_cold | 2 | 0.143 | 0.362 | 36.51 | 232.2 |
| ff_hot | 15 | 0.615 | 1.443 | 36.54 | 344.0 |

Charge gain in mV/fC on the channel bench:

| corner | 0.5 fC | 1 fC | 2 fC | 4 fC | 6 fC | 8 fC |
|---|---|---|---|---|---|---|
| tt, before | 8.003 | 8.008 | 8.012 | 7.994 | 7.937 | 7.825 |
| tt | 8.056 | 8.067 | 8.083 | 8.100 | 8.107 | 8.109 |
| ss_cold, before | 7.218 | 7.216 | 7.211 | 7.193 | 7.167 | 7.126 |
| ss_cold | 7.228 | 7.230 | 7.231 | 7.219 | 7.197 | 7.159 |
| ff_cold | 8.835 | 8.880 | 8.947 | 9.021 | 9.059 | 9.084 |
| ff_hot | 8.000 | 8.113 | 8.308 | 8.586 | 8.748 | 8.846 |

csa bench:

| corner | rgate_pm_deg | csa_held_pm_deg | recovery_us | startup_offset_mv | step_change_mv | margin_mv |
|---|---|---|---|---|---|---|
| tt | 81.9 | 76.0 | 198 | 5.4 | -0.11 | 411 |
| ss_cold | 86.4 | 80.4 | 727 | -1.1 | 0.01 | 152 |
| ss_hot | 84.2 | 79.1 | 317 | 1.4 | -0.06 | 291 |
| ff_cold | 79.8 | 71.1 | 83 | 14.7 | -0.28 | 549 |
| ff_hot | 81.1 | 73.7 | 38 | 39.8 | 0.52 | 712 |

The stability bench gives csa_pm_deg 83.7 to 95.0 deg over the five corners, and the startup
bench bias_pct 100 at every corner.

## Open

At ff_hot the release error is 1.44 %, above the 1 % row. Held, the reset conducts forty times
more and sits near zero bias, while free it carries the input's gate current with csa_out 40 mV
below the input. With R_f Cf of about 3.5 us there, csa_out is still about 25 mV from its free
operating point when the 8 fC hit arrives, and the reset's conductance differs accordingly.

At ff_hot the gain also rises with the charge (8.00 mV/fC at 0.5 fC, 8.59 at 4 fC), because the
reset carries the input's 409 pA gate current. A sweep of the input device alone (160 x 1 um, gate at 0.161 V, ff_hot) gives
391 pA at a drain voltage of 1.1 V, 83 pA at 0.8 V and 6 pA at 0.6 V, so a lower folded node
would remove most of it. Within the feedback network only a leakage compensation that sinks this
current from the input would lift R_f there. The recovery after 80 fC takes longest at ss_cold
(727 us), where the output saturates 0.34 V above its operating point and the recovery
diode barely conducts, so the reset's saturation current sets the time. The reset's conductance
and its saturation current are tied by U_T in weak inversion, so a faster recovery by the reset
alone would lower R_f Cf below about 10 us.
