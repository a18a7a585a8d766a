# Model's 4 fC peak against the new feedback

## What was seen

The first run of the model bench against the new feedback (tt, core extracted, a merge of this
branch at d454548 with the charge amplifier's commit 76e7b60, not committed) gave a model peak of
40.728 mV against 38.609 mV on the transistors, so model_match was missed at 5.49 %. The
high-pass fit returned a coupling of 0.950 and τ_hp of 384 ns, against 0.995 and 338 ns with the
previous charge amplifier.

## Cause

Two things. The pole-zero copies pass csa_out to hp through the reset's conductance, which a
first-order high-pass fit cannot hold, so the fit moved it into the coupling and τ_hp, while
the model adds the same current again from its own equation. Taking it apart (a conductance
beside the coupling, bench commit fd881f9) gave a floor of 0.0794 against the model's own
N I_0/(s G) of 0.0801, coupling 0.985 and τ_hp 340 ns, and the error fell to 4.41 %.

The rest came from csa_gain. The reset's law, fitted to csa_out from 0.15 to 6 µs and
extrapolated to the hit, gives a 79.15 mV step (19.79 mV/fC), while csa_out rings to 80 mV
within 30 ns, falls to 73.6 mV at 50 ns and then follows the law. A copy of the pulse run that
wrote hp showed the transistors' hp within 1.5 % of k 79.15 mV exp(−t/τ_hp) from 0.1 µs on,
while the model's hp ran 4 to 6 % above it over the first 0.3 µs, because its csa_out rises over
csa_rise and its hp carries that rise as a factor τ/(τ − csa_rise). The model's own low-pass,
driven by the transistors' hp, gave 38.84 mV against their 38.61 mV, so the low-pass was not
the cause.

## Fix

The model bench now takes csa_gain as the high-pass node sees the step: the amplitude of hp's
decay from 0.1 to 0.6 µs after the 4 fC hit, times (τ − csa_rise)/τ, over the coupling (bench
commit 0d82ce8, with hp saved in ffafad8). csa_out's own extrapolated step is still printed.
On the same merge with the charge amplifier's commit 16a5a58 at tt, csa_gain came out at
18.90 mV/fC against 19.79, and the model peak at 38.663 mV against 38.448 mV (0.559 %), with
every model row met. The figures of the committed merge are in the model reference manual.
