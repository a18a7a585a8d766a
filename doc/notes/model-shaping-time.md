# Model low-pass cutoff and a wrong shaping time

## What was seen

The model's only row against the transistors was the 4 fC peak (model_match). The planted
divider fault moved the model's calibrated cutoff to 0.641 MHz at tt, and model_match still
passed at 1.15 %, because the peak of a CR-RC² pulse depends on the charge, csa_gain and the
ratios of the time constants, and not on Gm/C. A slip that scales the model's shaping time
would pass the same way.

The model's cutoff also ran about 2.8 % below the transistors' at the same code (0.945 against
0.972 MHz at code 15 at tt, commit 1338d26).

## Cause

The low-pass of the extracted core carries excess phase that a second-order section cannot hold.
Its fit to the complex response from 10 kHz to 2 MHz trades that phase against the magnitude
near the cutoff, and gives a natural frequency 2.8 % low at the Q that fits best.

## Fix

The model's low-pass keeps the fitted Q and takes its natural frequency from the -3 dB point of
the same .ac. At tt the model's cutoff at its code rose from 0.968 MHz (sign-off run of 1338d26)
to 0.9988 MHz, against the transistors' 0.9983 MHz at the same code, and its 4 fC peak is now
0.44 % above the transistors', while the pulse peaks 1.3 % earlier than theirs (model bench, tt,
core extracted, commit b33e4cf).

Two rows now compare the model with the transistors at the model's code: model_cutoff_match
(the cutoff measured on the model with a sine through a copy of its shaper, against the
transistors' .ac of out over hp) and model_peaking_match (the 4 fC peaking time against the
transistor channel's). The planted fault `shaper_output_capacitor` divides the second
integrator's current by c_lp1. Run with the model bench at tt on a patched copy of commit
f4ad7e2 (core extracted), the model's peak stayed within 0.032 % of the transistors', so
model_match was met, while its cutoff fell to 0.9093 MHz (8.918 % below, model_cutoff missed as
well) and its pulse peaked 17.476 % late, so both new rows failed. The figures are in the model reference manual
(section "Model bench").
