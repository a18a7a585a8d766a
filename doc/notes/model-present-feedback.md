# Model against the present charge amplifier

## What was seen

With the charge amplifier of the new feedback in the model, the model bench met every row of
the 4 fC pulse at tt, ss_hot and ff_cold, and missed both rows for large signals (`signoff sim
signoff/heightshaper.toml model`, core extracted, commit b33e4cf at tt and ss_hot, f4ad7e2 at
ff_cold).

| corner | 4 fC with +5 nA, model / transistors | with −5 nA | 4 fC 20 µs after 80 fC | leakage error | recovery error |
|---|---|---|---|---|---|
| tt | 0.000 / 14.521 mV | 28.730 / 29.703 mV | 0.000 / 36.120 mV | 38.07 % | 94.70 % |
| ss_hot | 0.000 / 5.218 mV | 25.879 / 27.291 mV | 0.000 / 21.121 mV | 15.35 % | 62.13 % |
| ff_cold | 26.012 / 12.793 mV | 32.309 / 32.963 mV | 0.000 / 39.868 mV | 30.82 % | 92.97 % |

## Cause

The schematic still has the weak-inversion NMOS reset and the recovery diode. The bench's fit
finds the reset saturated forward over the whole 4 fC decay (it stops at the smallest trial slope,
−8.9 mV) at 38.7 pA at tt, 47.4 pA at ss_hot and 24.2 pA at ff_cold. The recovery diode takes +5 nA of leakage at
csa_out 366 mV above rest at tt and brings csa_out back from the ceiling within a microsecond
after 80 fC. The model has no path for either, because the new feedback has none. With +5 nA
the model's csa_out ramps up at about 0.1 V/µs from the hold's release and reaches its ceiling
within a few microseconds (before the hit at tt and ss_hot, after it at ff_cold, where the
ceiling is 685 mV). After 80 fC it stays at its ceiling, and the next 4 fC pulse is zero.

## Fix

None in the model. The two rows (model_leakage_match, model_recovery_match) stand in
`signoff/pending` until the charge amplifier of the new feedback replaces the present one, and
the model bench is then run against it. The clamp's parameters (`clamp_level`,
`clamp_conductance`) stay at no clamp, because a linear conductance does not describe the
diode's exponential current.
