# Counting records

These records show the channel as a photon counter beyond its rows. `make counting-records` runs
them (`records/counting.toml`, bench `benches/counting_records.py`) at tt and ss_cold, on the
static channel at the code of the psrr bench's trim search, with the core from its schematic
(`signoff sim`). The figures below come from that run on commit f97aeb7 (about 45 minutes with two
jobs). Every record ran to the end, and the servo record's figure is not the servo's (below).

| record | condition | tt | ss_cold |
|---|---|---|---|
| trimmed code | | 15 | 17 |
| lone 4 fC peak | | 38.420 mV | 35.055 mV |
| hits judged | 100 hits of 4 fC, Poisson gaps at a mean 1 Mcps (seed 1), hits with no other hit within 2 us after them | 12 | 12 |
| share within 1 % of the lone peak | judged hits | 8.3 % | 8.3 % |
| share within 5 % of the lone peak | judged hits | 16.7 % | 16.7 % |
| baseline shift at out | mean over the last 50 hits, before each hit, against out at rest | +19.211 mV | +17.277 mV |
| steady baseline shift | 4 fC every 10 us, 100 us | -0.381 mV | -0.322 mV |
| steady baseline shift | 4 fC every 3 us, 100 us | -1.251 mV | -1.069 mV |
| steady baseline shift | 4 fC every 1 us, 100 us | +10.658 mV | +8.992 mV |
| ENC | no leakage | 180.6 e | 163.4 e |
| ENC | 1 nA of leakage | 201.7 e | 186.2 e |
| ENC | 5 nA of leakage | 269.1 e | 256.1 e |
| recovery | csa_out back within 1 mV after 10 fC | 18.56 us | 18.34 us |
| recovery | after 20 fC | 18.78 us | 18.62 us |
| recovery | after 40 fC | 17.85 us | 18.41 us |
| recovery | after 80 fC | 44.20 us | 37.82 us |
| csa_out after a 1 nA leakage step | mean over the last 20 us of a 500 us run, against its rest | +46.1 mV | +41.1 mV |
| leakage servo's time constant | | not measured | not measured |

At 1 Mcps the shaped pulses overlap. A 4 fC pulse lasts about 2 us at out, so only 12 of the 100
hits have no other hit in the 2 us after them, and each of those still sits on the tails of the
hits before it. Most of the error and the baseline shift at 1 Mcps are therefore pile-up in the
shaper, not in the charge amplifier: at 333 kcps, with 3 us between hits, the counting row
rate_error is met with 0.23 % (tt). Below 1 Mcps the steady baseline at out falls by about 0.4 mV
at 100 kcps and 1.3 mV at 333 kcps, as expected if the leakage servo takes up a part of the
hits' mean current (design review K10).

The servo record failed. After a 1 nA step of leakage the reset takes the current within a few
microseconds and csa_out rises to a new level, 46 mV (tt) and 41 mV (ss_cold) above its rest, and
it is still there at the end of the 500 us run, so the servo had not taken the current over by
then. The bench measures the decay towards csa_out's final level, and since csa_out approaches
that level from below without overshoot, what it printed (servo_tau_us = 1.7 us at tt, 1.6 us at
ss_cold) is the reset's response to the step, not the servo's time constant, which is longer than
the run. The bench now rejects that case: it fails when csa_out has not come back halfway from its
farthest excursion by the end of the run (checked on this run's waveform at tt, not rerun).

After 10 to 40 fC csa_out is back within 1 mV of its rest in about 18 us at both corners, and
after 80 fC, which saturates the amplifier, in 38 to 44 us. The records take the last time that
csa_out is more than 1 mV from its rest on either side, over 100 us after the hit. The csa bench's
recovery figure (14.5 us at tt for 80 fC) is the last fall through 1 mV above the rest, with the
amplifier alone on the shaper's high-pass.

ENC with leakage comes from a .noise of the static channel with the leakage applied as a DC
current into the input, with the detector's own shot noise 2qI added as the noise of a resistor
coupled to the input through 1 F. The feedback then carries the leakage as well, so ENC passes
250 e with 5 nA at both corners. The specification's ENC limit is given without leakage.
