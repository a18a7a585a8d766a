# 8 fC peak low after the hold release

The inl bench applies 8 fC 1.75 us after done, once from the real release at the end of
calibration and once on the static channel at the same code. At tt the released peak was
6.7 % low with the hold released during the last trial, and 6.0 % low with the release moved to
the strobe of bit 2, 5.7 us before the hit. Later hits from the same release gave:

| hit after the release | peak | error |
|---|---|---|
| 5.7 us | 55.04 mV | 6.0 % |
| 9.7 us | 55.80 mV | 4.7 % |
| 15.7 us | 56.44 mV | 3.7 % |
| 25.7 us | 57.07 mV | 2.6 % |

The static channel gives 58.58 mV. A run with the bias and reset nodes saved showed that the
fold bias (pgate, within 0.2 mV) and the reset gate (rgate, settled 4 us after the release) are
not the cause. The charge amplifier's output is. In hold the reset device conducts ten times more
and csa_out sits 1 mV below the input. Once free, the input's gate leakage must flow through the
weak-inversion reset device, and csa_out settles 18 mV below the input with the reset's own time
constant of tens of microseconds. The reset device's conductance for the 180 mV step depends on
that operating point, so the ballistic deficit shrinks only as csa_out settles.

Moving the release earlier within calibration gains little, since the settling is far longer
than the 10 us search. A fix must make the held operating point match the free one, for example
by a hold that raises the reset conductance less or by a reset replica that carries the input's
leakage. The sign-off run of `.ci/run` gave 6.04 % at tt and 0.09 % (ff_hot) to 18.8 % (ss_cold)
over the corners. The row stays open in signoff/pending.
