# Model output for large charges

## What was seen

The real-number model printed a 4 fC peak correctly, but a 95 fC hit gave a peak of 15.4 V at
1.29 µs and NaN from about 1.3 µs after the hit on (`benches/model_run.sv` with `+charge=95` on the
parameter file of the model bench at tt, commit cf80d2c). Nothing stopped the run, so the NaN
could have reached a record as a figure.

## Cause

The model's charge amplifier was linear, so 95 fC put 1.79 V on csa_out and on hp. Each OTA is
a cubic fitted from −150 to 150 mV, and at code 16 at tt (gm 26.2 µS, gm3 −9.35 µS/V²) its
current turns back above about 0.97 V. OTA0 loads hp as a resistor, so beyond that point it
became a negative conductance, and hp and out ran away until they overflowed.

## Fix

csa_out now stops at csa_ceiling, which the model bench measures as the highest csa_out above
its rest after an 80 fC hit on the static channel. Every state of the amplifier, the shaper and
the replica is checked on each tick, and a state that is not finite stops the model with
`$fatal`. The ceiling alone is not enough at every corner, because the ceiling measured at
ff_cold (0.69 V) lies above the cubic's turning point at the code found there (0.45 V at code 4).
Each shaper section's input is therefore held at the cubic's extremum, which leaves the figures
within the fitted range unchanged (the same 4 fC peak and cutoff at tt and ff_cold). The test
`tests/test_model_range.py` runs 4 and 95 fC on a parameter file of the
logic testbench and expects the 95 fC peak at the ceiling times the 4 fC peak factor, and a
parameter file with c_out = 0 to stop the run, and a 2 V ceiling, far beyond the turning point,
to give a finite peak.

Note that the model holds csa_out at the ceiling until its reset has drained Cf. The reset of the
new feedback grows exponentially with csa_out up to its share of the follower's bias, and the
model bench fits that limit from the fall of csa_out after 80 fC. The earlier charge amplifier's
recovery diode had no counterpart in the model (see the note on the model against the charge
amplifier with the weak-inversion reset).
