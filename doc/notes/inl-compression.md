# INL above its limit

The first inl run at tt gave 1.72 % FS against 1 %. The gain falls from 7.90 mV/fC at 0.5 to
2 fC to 7.83 at 4 fC, 7.62 at 6 fC and 7.34 at 8 fC. A run at 4 fC and 8 fC on the static
channel with the shaper's nodes saved located the compression:

| node | 4 fC | 8 fC | ratio |
|---|---|---|---|
| csa_out step | 92.1 mV | 179.6 mV | 1.95 |
| hp peak | 74.5 mV | 148.2 mV | 1.99 |
| lp1 peak | 37.4 mV | 70.4 mV | 1.88 |
| out peak | 31.3 mV | 58.7 mV | 1.88 |

Most of the loss is in OTA1. At the peak of hp its differential input is nearly the whole hp
swing, 148 mV at 8 fC, while the attenuated OTA (attenuation about 0.55, core pair at gm/Id 12)
is linear to only about 100 mV. The charge amplifier adds about 2.5 % of compression at 8 fC.

The 4 fC row fixes the output amplitude, so the swing at hp cannot be reduced without more gain
after it. A wider linear range needs stronger attenuation, which raises the OTA's input-referred
noise in the same proportion, and the ENC row is already open. Both rows point to the same
change, larger shaper capacitors with more attenuation and proportionally more core current,
whose power fits under the 0.6 mW row (0.36 mW at tt). The sign-off run of `.ci/run` gave
1.70 % FS at tt and 0.62 % FS (ss_hot) to 4.42 % FS (ff_cold) over the corners. The row stays
open in signoff/pending.
