# heightshaper

heightshaper is a pulse-height readout channel for the pixels of a photon-counting X-ray sensor,
in IHP SG13G2 at 1.2 V. A folded-cascode charge-sensitive amplifier (CSA) integrates the charge
from a 2 pF detector on a 40 fF cap_cmim, and a CR-RC² shaper of attenuated gm-C sections turns
the step into a semi-Gaussian pulse whose height above vmid gives the charge. One 5-bit current DAC
biases every OTA of the shaper. At every power-up a successive-approximation state machine sets
its code so that a chopped replica OTA matches a time constant derived from the 10 MHz clock, which
tunes the whole shaper at once.

```
 in ──┬── CSA ──csa_out── C_hp ──hp──┬── OTA1 ──lp1── OTA2 ──┬── out
     Cdet  (Cf, reset MOS)        OTA0 to vmid    C1         C2
     2 pF

 iref ── bias ── DAC(code) ──┬── OTA0..OTA2 tails
                             └── OTA3 replica, chopped ── C_rep ── comparator ── cal_sar ── code, done
 vdd ── rppd divider ── v_hi, v_lo, v_int, v_thl
```

## Results

Figures at the typical corner (tt, 1.2 V, 27 C), all from schematic simulations, each from
`signoff sim signoff/heightshaper.toml BENCH --corner tt` with the bench named. No block is drawn
yet. The whole sign-off run prints every corner, `signoff/pending` lists what is not met, and
`doc/datasheet.md` gives the other corners.

| figure | value | limit | bench | met |
|---|---|---|---|---|
| peak for 4 fC after calibration | 30.8 mV | 25 to 45 mV | channel | yes |
| calibration time | 97.5 cycles | at most 120 | channel | yes |
| power | 0.362 mW | at most 0.6 mW | channel | yes |
| peaking time | 370 ns | | channel | |
| low-pass cutoff after calibration | 0.976 MHz (code 14) | 0.94 to 1.06 MHz | cutoff | yes |
| low-pass cutoff, 8 mismatch samples | 0.943 to 1.017 MHz | 0.94 to 1.06 MHz | cutoff | yes |
| ENC, 2 pF | 302.1 e | at most 250 e | enc | no |
| INL, 0.5 to 8 fC | 1.70 % FS | at most 1 % FS | inl | no |
| 8 fC just after the hold release, against the static code | 6.0 % | at most 1 % | inl | no |
| PSRR at 1 MHz | 46.4 dB | at least 35 dB | psrr | yes |
| CSA phase margin | 76.7 deg | at least 60 deg | stability | yes |
| worst OTA phase margin | 86.3 deg | at least 60 deg | stability | yes |
| bias after supply ramps | 100 % | 97 to 103 % | startup | yes |
| comparator offset, sigma of 8 samples | 0.66 mV | at most 0.7 mV | comparator | yes |

## Use

The main job, the whole channel at the typical corner (power-up, calibration and a 4 fC hit):

    make channel

The tests, which run the logic testbench, the tests of the measurement code and the whole
sign-off over every corner:

    make test

Both need `signoff`, the sign-off command installed on the design machine, besides ngspice,
Icarus Verilog and Python 3. Only a run whose last line reads SIGNOFF PASS is signed off. A run that
ends SIGNOFF OPEN has every miss listed in `signoff/pending`, which `.ci/run` prints.

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: csa, ota, shaper, replica, core, dac, bias, divider, comparator, channel |
| `rtl/cal_sar.sv` | calibration state machine, run under Icarus through d_cosim in the channel benches |
| `benches/` | ngspice decks and the command benches that calibrate before they measure |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | logic testbench, tests of the measurement code, planted faults |
| `doc/` | datasheet, design review, notes on design failures |
