"""Records of the counting channel, run outside the sign-off: a Poisson train at 1 Mcps, the baseline
against rate, ENC with leakage, recovery against over-range charge and the servo's time constant."""

import math
import os
import random
import sys

from channel_run import Setting, hit, simulate, static_channel
from counting import BEFORE, CHARGE, START, WINDOW, pulses
from measure import (ELECTRON, MeasureError, decay_fit, enc_electrons, figures, local_peaks, read_table,
                     require)
from psrr import trim

BOLTZMANN = 1.380649e-23
POISSON_RATE = 1e6
POISSON_HITS = 100
POISSON_SEED = 1
RATES = [1e5, 3.33e5, 1e6]
RATE_SPAN = 100e-6
LEAKAGES = [0.0, 1e-9, 5e-9]
OVER_RANGES = [10e-15, 20e-15, 40e-15, 80e-15]
SETTLED = 500e-6
LEAKAGE_STEP = 1e-9
SERVO_FINAL = 20e-6


def waveform(setting, code, name, hits, stop, extra="", nodes=("out",)):
    """out (and other nodes) over one transient of the static channel, as rows of time and values."""
    table = setting.folder / f"{name}.txt"
    sources = "\n".join(hit(charge, start, f"idetector{index}") for index, (start, charge) in enumerate(hits))
    vectors = " ".join(f"v({node})" for node in nodes)
    body = static_channel(setting, code, sources + "\n" + extra) + f"""
.control
save {vectors}
tran 5n {stop}
set wr_singlescale
wrdata {table} {vectors}
.endc
"""
    simulate(setting, name, body)
    return read_table(table, 1 + len(nodes))


def level_before(rows, time, column=1):
    """Mean of a column over BEFORE up to `time`."""
    level = [row[column] for row in rows if time - BEFORE <= row[0] <= time]
    if not level:
        raise MeasureError(f"no points before {time:g} s")
    return sum(level) / len(level)


def poisson_train(setting, code, lone, rest):
    generator = random.Random(POISSON_SEED)
    starts = [START]
    while len(starts) < POISSON_HITS:
        starts.append(starts[-1] + generator.expovariate(POISSON_RATE))
    rows = waveform(setting, code, "poisson", [(start, CHARGE) for start in starts], starts[-1] + WINDOW + 0.1e-6)
    peaks = local_peaks(rows, starts, BEFORE, WINDOW)
    # a peak that falls inside the next pulse's rise is taken from the later window only
    judged = [peak for peak, start, after in zip(peaks, starts, starts[1:] + [math.inf]) if after - start > WINDOW]
    errors = [abs(peak / lone - 1) for peak in judged]
    shifts = [level_before(rows, start) - rest for start in starts[POISSON_HITS // 2:]]
    print(f"poisson_hits = {len(starts)}")
    print(f"poisson_judged = {len(judged)}")
    print(f"poisson_within_1pct = {sum(error <= 0.01 for error in errors) / len(errors):.3f}")
    print(f"poisson_within_5pct = {sum(error <= 0.05 for error in errors) / len(errors):.3f}")
    print(f"poisson_baseline_shift_mv = {1e3 * sum(shifts) / len(shifts):.3f}")


def rate_baselines(setting, code, rest):
    for rate in RATES:
        starts = [START + index / rate for index in range(int(RATE_SPAN * rate))]
        rows = waveform(setting, code, f"rate_{rate:.0f}", [(start, CHARGE) for start in starts],
                        starts[-1] + 0.1e-6)
        shift = level_before(rows, starts[-1]) - rest
        print(f"baseline_shift_{rate / 1e3:.0f}kcps_mv = {1e3 * shift:.3f}")


def leakage_enc(setting, code):
    """ENC with DC leakage at the input. The leakage's shot noise 2qI is the thermal noise of a
    resistor 2kT/(qI), coupled to `in` through a large capacitor so that it carries no DC."""
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("not started by signoff: SIGNOFF_TEMP unset")
    kelvin = 273.15 + float(os.environ["SIGNOFF_TEMP"])
    for leakage in LEAKAGES:
        shot = ""
        if leakage > 0:
            shot = (f"ileakage in 0 dc {leakage}\nrshot in shot {2 * BOLTZMANN * kelvin / (ELECTRON * leakage)}\n"
                    "cshot shot 0 1")
        body = static_channel(setting, code, shot + "\ninoise in 0 dc 0 ac 1") + """
.control
noise v(out) inoise dec 20 1k 100meg
setplot noise2
let noise_out = onoise_total
print noise_out
.endc
"""
        noise = require(figures(simulate(setting, f"noise_{leakage * 1e9:.0f}na", body)), "noise_out")[0]
        gain = pulses(setting, code, f"gain_{leakage * 1e9:.0f}na", [(START, 1e-15)], START + WINDOW,
                      f"ileakage in 0 dc {leakage}")[0]
        print(f"enc_{leakage * 1e9:.0f}na_e = {enc_electrons(noise, gain, 1e-15):.1f}")


def recovery_times(setting, code):
    """Time after an over-range hit until csa_out is back within 1 mV of its rest."""
    for charge in OVER_RANGES:
        rows = waveform(setting, code, f"over_{charge * 1e15:.0f}fc", [(START, charge)], START + 100e-6,
                        nodes=("xchannel.csa_out",))
        rest = level_before(rows, START)
        outside = [row[0] for row in rows if row[0] > START and abs(row[1] - rest) > 1e-3]
        if not outside:
            raise MeasureError(f"csa_out never left its rest after {charge * 1e15:g} fC")
        if rows[-1][0] - outside[-1] < 1e-6:
            print(f"recovery_{charge * 1e15:.0f}fc_us = above {1e6 * (rows[-1][0] - START):.0f}")
            continue
        print(f"recovery_{charge * 1e15:.0f}fc_us = {1e6 * (outside[-1] - START):.2f}")


def servo_time_constant(setting, code):
    """Decay of csa_out's offset after a leakage step at START. The reset takes the step at once
    and csa_out moves by the reset's new gate drive; the servo then takes the current over and
    csa_out returns, to within the servo's dead zone, not to its rest. So the decay is measured
    against csa_out's final level, the mean over the last SERVO_FINAL of the run."""
    step = f"ileakage in 0 pwl(0 0 {START} 0 {START + 1e-9} {LEAKAGE_STEP})"
    rows = waveform(setting, code, "servo_step", [], START + SETTLED, step, nodes=("xchannel.csa_out",))
    rest = level_before(rows, START)
    final = [value for time, value in rows if time >= rows[-1][0] - SERVO_FINAL]
    final = sum(final) / len(final)
    farthest = max(abs(value - rest) for time, value in rows if time > START)
    if abs(final - rest) > 0.5 * farthest:
        raise MeasureError(f"csa_out moved {1e3 * (final - rest):.1f} mV with the leakage step and had not come back "
                           f"halfway by the end of the {SETTLED:g} s run, so the servo had not taken the current over")
    offsets = [[time, abs(value - final)] for time, value in rows if time > START]
    top = max(offsets, key=lambda row: row[1])
    excursion = next(value for time, value in rows if time == top[0]) - rest
    print(f"servo_peak_offset_mv = {1e3 * excursion:.3f}")
    print(f"servo_final_offset_mv = {1e3 * (final - rest):.3f}")
    settled = next((time for time, offset in offsets if time > top[0] and offset < 0.1 * top[1]), None)
    if settled is None or rows[-1][0] - settled < 2 * SERVO_FINAL:
        raise MeasureError(f"csa_out does not come within a tenth of its peak offset from its final level "
                           f"{2 * SERVO_FINAL:g} s before the end of the {SETTLED:g} s run")
    _, tau = decay_fit([row for row in offsets if row[1] > 0], top[0], settled)
    print(f"servo_settled_us = {1e6 * (settled - START):.1f}")
    print(f"servo_tau_us = {1e6 * tau:.1f}")


def main():
    setting = Setting()
    code, _ = trim(setting)
    print(f"code = {code}")
    lone = pulses(setting, code, "lone", [(START, CHARGE)], START + WINDOW)[0]
    rest = level_before(waveform(setting, code, "rest", [], START + 0.1e-6), START)
    print(f"lone_peak_mv = {lone * 1e3:.3f}")
    for record in sys.argv[1:] or ["poisson", "rate", "enc", "recovery", "servo"]:
        {"poisson": lambda: poisson_train(setting, code, lone, rest),
         "rate": lambda: rate_baselines(setting, code, rest),
         "enc": lambda: leakage_enc(setting, code),
         "recovery": lambda: recovery_times(setting, code),
         "servo": lambda: servo_time_constant(setting, code)}[record]()


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"counting records: {error}")
