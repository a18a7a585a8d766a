# Charge amplifier loop with the drawn core as its load

The stability bench loaded the charge amplifier with one schematic cap_cmim for C_hp and two OTA
units on hp, and reported 71.8 to 77.0 deg at codes 0 and 31. Inside the static channel, with the
core from its capacitance-only extraction, the same loop had 55.4 deg at tt and 51.3 deg at
ss_cold at code 0, and 54.4 to 57.6 deg at the other corners. The margin rose with the code, from
51.3 deg at code 0 to 63.6 deg at code 31 at ss_cold, and held at code 16 it was 56.0 to 64.6 deg.
The loop was cut between csa_amplifier's output and the net of the feedback, the clamp and the
core, and measured by Middlebrook's voltage and current injections (`benches/stability.py`, run
outside the sign-off with the kit's corner sections and `build/extracted/core.spice`). With the
core from its schematic the same loop had 70.7 deg at tt.

The extraction puts about 0.56 pF from pz to vss and 0.23 pF from csa_out to vss, the plates of
C_hp and their wiring. Above a few megahertz C_hp is close to a short, so the follower drives that
capacitance together with pz's own, and OTA0, which holds hp only loosely at low codes, does not
take it off. The follower's pole falls toward the 16 to 19 MHz crossover.

Tried on the same cut at code 0:

| change | tt | ss_cold | ff_cold |
|---|---|---|---|
| none (150 fF, 20 uA follower) | 55.4 deg | 51.3 deg | 54.4 deg |
| follower at 30 uA | | 57.4 deg | |
| follower at 40 uA | | 61.3 deg | |
| 200 fF | 63.3 deg | 59.5 deg | 62.5 deg |
| 225 fF | 66.3 deg | 62.8 deg | 65.7 deg |
| 250 fF | 68.8 deg | 65.6 deg | 68.2 deg |
| 200 fF, follower at 30 uA | 67.7 deg | 64.6 deg | 67.1 deg |
| 175 fF, follower at 40 uA | | 64.8 deg | 67.2 deg |

250 fF alone was taken through the whole sign-off (commit 9eec950). Every stability row held, but
the slower amplifier moved the transistor pulse against the real-number model: the model's peak
was 3.045 % off at ff_hot against the 3 % of model_match, its peaking time 3.044 % off at ff_cold,
and the 8 fC hit after the release 1.025 % off at ss_cold. The follower at 30 uA with 200 fF,
the follower current of the plan, keeps the crossover at 15 to 16 MHz and gave 2.90 % and 0.88 %
on the last two, but the model's peaking time at ff_cold was still 3.08 % off. The model's
second-order low-pass had about 30 ns less group delay than the transistors' at ff_cold, and it
now has a first-order lag fitted with it (Real-number model, Equations).
