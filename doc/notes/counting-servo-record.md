# Servo record of the counting records

## What was seen

The servo record of `make counting-records` (commit f97aeb7, tt and ss_cold, schematic) printed
servo_tau_us = 1.7 us (tt) and 1.6 us (ss_cold) for the leakage servo's time constant. After the
1 nA leakage step csa_out rose 46 mV (tt) and 41 mV (ss_cold) within a few microseconds and was
still there at the end of the 500 us run.

## Cause

The record fits the decay of csa_out towards its final level, the mean of the last 20 us of the
run. The reset takes the step at once, and the servo had not taken the current over within the
run, so csa_out approached its final level from its rest without an excursion beyond it. The fit
then measured the reset's response to the step, not the servo's time constant.

## Fix

The record now fails when csa_out has not come back at least halfway from its farthest excursion
by the end of the run (benches/counting_records.py, commit b48ff29). The check was tried on the
saved waveform of the tt run, where it fails as it should, and the record has not been rerun. A
record of the servo itself needs a run longer than the servo's time constant, which is more than
500 us, or a larger step.
