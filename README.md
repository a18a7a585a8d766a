# heightshaper

heightshaper is a pulse-height readout channel for the pixels of a photon-counting X-ray sensor,
in IHP SG13G2 at 1.2 V. A folded-cascode charge-sensitive amplifier (CSA) integrates the charge
from a 2 pF detector on a 50 fF cap_cmim. An exponential weak-inversion reset returns its output
within microseconds of a hit, a copy of that reset into the high-pass node cancels its pole, and a
slow servo takes up detector leakage of either sign, so the channel counts at hundreds of kcps. A
CR-RC² shaper of attenuated gm-C sections turns the step into a semi-Gaussian pulse whose height
above vmid gives the charge. One 5-bit current DAC biases every OTA of the shaper. At every
power-up a successive-approximation state machine sets its code so that a chopped replica OTA
matches a time constant derived from the 10 MHz clock, which tunes the whole shaper at once.

```
 in ──┬── CSA ──csa_out── C_hp ──hp──┬── OTA1 ──lp1── OTA2 ──┬── out
     Cdet  (Cf, reset,            OTA0 to vmid    C1         C2
     2 pF   reset copy into hp,
            leakage and baseline servos)

 iref ── bias ── DAC(code) ──┬── OTA0..OTA2 tails (two ota units a section)
                             └── OTA3 replica, chopped ── C_rep ── comparator ── cal_sar ── code, done
 vdd ── rppd divider ── v_hi, v_lo, v_int, v_thl
```

The core (the shaper with its replica) is drawn by a script and simulated from its extracted
netlist in every bench that holds it. The other blocks are simulated from their schematics.

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit 84c5b37 (SIGNOFF PASS for the
drawn core, SIGNOFF OPEN for the channel; see `doc/datasheet.md`, Sources of the figures). In the
view column, core means the core from its extracted layout with the other blocks from their
schematics, and schematic means every block from its schematic. `doc/datasheet.md` gives every
corner and the figures that no limit bounds.

| figure | tt | worst corner | limit | bench, view | met |
|---|---|---|---|---|---|
| peak for 4 fC after calibration | 38.6 mV | 34.3 mV (ss_hot) | 25 to 45 mV at tt, 20 to 50 mV | channel, core | yes |
| calibration time | 97.5 periods | 97.5 periods | at most 120 | channel, core | yes |
| low-pass cutoff after calibration | 1.020 MHz | 1.060 MHz (ff_cold) | 0.94 to 1.06 MHz | channel, core | yes |
| low-pass cutoff, 8 mismatch samples at tt | 0.977 to 1.036 MHz | | 0.94 to 1.06 MHz | cutoff, core | yes |
| ENC, 2 pF, with the pixel counter | 182.0 e | 238.3 e (ff_hot) | at most 250 e | channel, core | yes |
| INL, 0.5 to 8 fC | 0.043 % FS | 0.198 % FS (ff_hot) | at most 1 % FS | channel, core | yes |
| supply rejection at 1 MHz, core | 45.9 dB | 39.7 dB (ss_hot) | at least 35 dB | psrr and core_psrr, core | yes |
| power | 0.508 mW | | at most 0.6 mW at tt | channel, core | yes |
| charge amplifier phase margin, codes 0 and 31 | 67.7 deg | 64.6 deg (ss_cold) | at least 60 deg | stability, core | yes |
| charge amplifier phase margin, codes 0 and 31 and held (own row) | 67.7 deg | 64.6 deg (ss_cold) | at least 60 deg | stability, core | yes |
| charge amplifier phase margin at the calibrated code (own row) | 71.0 deg | 67.8 deg (ff_cold) | at least 60 deg | channel, core | yes |
| worst OTA phase margin, codes 0 and 31 | 85.8 deg | 84.6 deg (ff_cold) | at least 60 deg | stability, schematic | yes |
| OTA bias after supply ramps | 100 % | 100 % | 97 to 103 % | startup, schematic | yes |
| model peak against the transistors | 0.72 % | 2.24 % (ff_hot) | within 3 % | model, model and core | yes |
| logic testbench failures | 0 | | none | logic, RTL | yes |
| unknown logic outputs after reset, RTL and routed netlist | 0 | | none | logic, RTL and netlist | yes |
| logic slack with a 5 % derate, setup and hold | 18.08 ns, 0.20 ns | slow for setup, fast for hold | at least 0 | flow, routed netlist | yes |
| logic route violations | 0 | | none | flow, routed netlist | yes |
| 4 fC peak with 5 nA of leakage, either sign (own row) | 0.44 % | 0.47 % (ss_hot) | at most 2 % | counting, core | yes |
| 4 fC peaks at 333 kcps, each from out just before it (own row) | 0.28 % | 0.36 % (ss_hot) | at most 1 % | counting, core | yes |
| 4 fC hit 20 us after 80 fC (own row) | 0.005 % | 0.061 % (ss_hot) | at most 1 % | counting, core | yes |
| baseline step for one code (own row) | 0.023 mV | 0.030 mV (ss_hot) | at most 0.2 mV | counting, core | yes |
| calibrated code (own row) | 16 | 3 (ff_cold), 29 (ss_hot) | 2 to 29 | channel, core | yes, but missed at ss_hot when the last trials end at the comparator's switching point |
| 8 fC hit 1.75 us after done (own row) | 0.07 % | 3.47 % (ff_hot) | at most 1 % | channel, core | no |
| model's own calibrated cutoff (own row) | 1.022 MHz | 1.061 MHz (ff_cold) | 0.94 to 1.06 MHz | model, model | no |

The stretch goals are missed. ENC is above 180 e at tt, ss_hot and ff_hot, and the core's supply
rejection is below 45 dB at ss_cold, ss_hot and ff_hot. The two missed rows, the planted divider
fault that one of them judges, and the parts not built yet are listed in `signoff/pending` with
their reasons. The run took 3472 s on 8 cores, against 30 minutes allowed for CI.

## Use

The main job, the whole channel at the typical corner (power-up, calibration, hits and the static
figures at the code found):

    make channel

It builds the logic and the core's layout first. It runs under `signoff sim`, which takes the core
from its extracted layout (capacitance only) and every other block from its schematic.

The drawn core, its picture, and the tests:

    make layout
    make picture
    make test

The datasheet's plots, from the build folder of the last `make signoff`:

    make plots

`make test` runs the logic bench (`make logic`: the logic testbench around the model and the
reset test), the tests of the measurement code and the layout rule script, then `make signoff`, which runs the sign-off command on each configuration in `signoff/`
(`signoff/heightshaper_core.toml` for the drawn core, `signoff/heightshaper.toml` for the whole
channel). `.ci/run` installs what the tests need and runs `make test`. `make crossings` runs the
shortest block benches at the crossings of the specification's ranges (`doc/crossings.md`), and
`make flow` takes the calibration logic through the OpenROAD flow and times it, and
`make model-records` runs the records on the real-number model (`doc/model.md`), `make
counting-records` the counting channel's records at tt and ss_cold (`doc/counting_records.md`,
about 45 minutes with two jobs). `make core-rc`
runs the core's supply rejection on an extraction with wire resistance at every corner and prints
every OTA tail's current (`doc/datasheet.md`).

These need `signoff`, the sign-off command installed on the design machine, besides ngspice,
Icarus Verilog, Yosys, OpenROAD with its flow scripts (`FLOW_HOME`), the kit (`PDK_ROOT`),
Python 3 and a Python with the klayout module (`PYTHON_EXE`); `doc/plots.py`
also needs matplotlib and numpy. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every miss listed in
`signoff/pending`, which `.ci/run` prints.

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: csa, ota, shaper, replica, core, dac, bias, divider, comparator, channel |
| `layout/` | the core's layout script (`core.py`), its picture and the project's own rule script (LU.b, wide-line spacing) |
| `model/` | real-number SystemVerilog model of the channel, its source list and its testbench tops (`doc/model.md`) |
| `rtl/cal_sar.sv` | calibration state machine, run under Icarus through d_cosim in the channel benches |
| `benches/` | ngspice decks and the command benches that calibrate before they measure |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of `make crossings` |
| `flow/` | the calibration logic's configuration, constraints and timing script for the stock OpenROAD flow, and `run.sh`, which runs it |
| `records/` | the configurations of `make model-temperature`, `make counting-records` and `make core-rc` |
| `tests/` | logic testbench and reset test, the plot script's readers, their parameter files (`tests/cases/`), tests of the measurement code and of the rule script, planted faults |
| `doc/` | datasheet with its plots (generated by `doc/plots.py` and `layout/picture.py`), the real-number model and its records, the calibration logic and its flow, design review, crossings, notes on design failures |
