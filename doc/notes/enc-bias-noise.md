# ENC above its limit

The first enc run at tt gave 508.7 e (646 uV rms at out, 7.93 mV/fC). The .noise contributions
showed that the charge amplifier's reference diode (xpdiode, 457 uV) and the bias block's NMOS
mirror (xbias.xcsa and xbias.xref, 186 uV and 181 uV) dominated. The fold source mirrors the
10 uA reference 12:1, so the reference's noise current reaches the input node twelve times
larger, against the input device's own noise.

Three attempts were made on the fold source's gate line in csa_amplifier:

| attempt | change | output noise | ENC |
|---|---|---|---|
| 1 | none | 646 uV | 508.7 e |
| 2 | rhigh 1 Mohm and 5 pF cap_cmim from the gate line to vdd, shorted while hold is high | 412 uV | about 324 e |
| 3 | 2 Mohm and 10 pF (a MOS capacitor was tried and dropped, since its gate current noise added 342 uV) | 383 uV | 302.1 e |

Attempts 2 and 3 were run as .noise at code 16 on the static channel at tt, and attempt 3 also as
`signoff sim enc --corner tt`. The filter is shorted by a PMOS switch while csa_hold is high, so
the bias settles within the power-up delay and the 20 us filter only acts after calibration.

What remains is out of reach of the bias filter. The shaper's three OTAs give 296 uV at the
output (233 e on their own), against the 134 uV of the plan, because every current source and
load in the attenuated OTA adds noise of the same order. The fold source (146 uV), the folding
cascode bias (103 uV and 90 uV) and the input device (95 uV) give most of the rest. With the
output amplitude fixed by the 4 fC row, the shaper's share falls only with larger capacitors and
proportionally more Gm, so halving its noise power costs about twice the shaper current.

With the final divider (code 14 at tt) the sign-off run of `.ci/run` gave 298.6 e at tt and
242.6 e (ff_cold) to 461.8 e (ff_hot) over the corners. The row stays open in signoff/pending.
