# Model against the charge amplifier with the weak-inversion reset

## What was seen

With the charge amplifier of the new feedback in the model, the model bench met every row of
the 4 fC pulse at every corner, and missed both rows for large signals at four of them (`signoff sim
signoff/heightshaper.toml model`, core extracted, commit b33e4cf at tt and ss_hot, f4ad7e2 at
the others).

| corner | 4 fC with +5 nA, model / transistors | with −5 nA | 4 fC 20 µs after 80 fC | leakage error | recovery error |
|---|---|---|---|---|---|
| tt | 0.000 / 14.521 mV | 28.730 / 29.703 mV | 0.000 / 36.120 mV | 38.07 % | 94.70 % |
| ss_hot | 0.000 / 5.218 mV | 25.879 / 27.291 mV | 0.000 / 21.121 mV | 15.35 % | 62.13 % |
| ff_cold | 26.012 / 12.793 mV | 32.309 / 32.963 mV | 0.000 / 39.868 mV | 30.82 % | 92.97 % |
| ff_hot | 42.575 / 17.627 mV | 31.799 / 26.757 mV | 0.000 / 42.011 mV | 59.33 % | 99.91 % |
| ss_cold | 0.000 / 0.232 mV | 26.100 / 27.185 mV | 0.000 / 1.077 mV | 3.16 % (met) | 3.13 % (met) |

## Cause

The schematic then had the weak-inversion NMOS reset and the recovery diode. The bench's fit
finds the reset saturated forward over the whole 4 fC decay (it stops at the smallest trial slope,
−8.9 mV) at 22 to 120 pA over the corners (38.7 pA at tt). The recovery diode takes +5 nA of leakage at
csa_out 366 mV above rest at tt and brings csa_out back from the ceiling within a microsecond
after 80 fC. The model has no path for either, because the new feedback has none. With +5 nA
the model's csa_out ramps up at about 0.1 V/µs from the hold's release and reaches its ceiling
within a few microseconds (before the hit at tt and ss_hot, after it at ff_cold, where the
ceiling is 685 mV, and at ff_hot, where it is 787 mV). At ss_cold the transistor channel is
blinded as well, so the rows are met there without the model being right. After 80 fC it stays at its ceiling, and the next 4 fC pulse is zero.

## Fix

None in the model. The two rows stood in `signoff/pending` until the charge amplifier of the new
feedback replaced the weak-inversion reset, and the model bench was then run against it (see the
note on the model's 4 fC peak against the new feedback). The clamp's parameters
(`clamp_level`, `clamp_conductance`) stay at no clamp, because a linear conductance does not
describe the diode's exponential current.
