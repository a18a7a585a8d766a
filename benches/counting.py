"""The channel as a counting pixel: leakage, a train of hits, recovery from over-range and the baseline's
step with the code, on the static channel at the code of the core's trim search."""

import sys

from channel_run import Setting, hit, simulate, static_channel
from measure import MeasureError, figures, local_peaks, read_table, require, worst_error_pct
from psrr import trim

CHARGE = 4e-15
START = 1e-6
BEFORE = 0.2e-6
WINDOW = 2e-6
LEAKAGE = 5e-9
SPACING = 3e-6
TRAIN = 12
JUDGED = 5
OVER_RANGE = 80e-15
RECOVERY = 20e-6


def pulses(setting, code, name, hits, stop, extra=""):
    """Each hit's peak above out just before it, from one transient of the static channel."""
    table = setting.folder / f"{name}.txt"
    sources = "\n".join(hit(charge, start, f"idetector{index}") for index, (start, charge) in enumerate(hits))
    body = static_channel(setting, code, sources + "\n" + extra) + f"""
.control
save v(out)
tran 5n {stop + 0.1e-6}
set wr_singlescale
wrdata {table} v(out)
.endc
"""
    simulate(setting, name, body)
    return local_peaks(read_table(table, 2), [start for start, _ in hits], BEFORE, WINDOW)


def baselines(setting, code):
    """out at rest above vmid at the code and at its neighbours, from operating points."""
    codes = [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour <= 31]
    steps = []
    for neighbour in codes:
        steps.append("\n".join(f"alter vcode{bit} dc={((neighbour >> bit) & 1) * setting.vdd}" for bit in range(5)))
        steps.append(f"op\nlet out_{neighbour} = v(out) - v(vmid)\nprint out_{neighbour}")
    body = static_channel(setting, code, "") + ".control\n" + "\n".join(steps) + "\n.endc\n"
    found = figures(simulate(setting, "baseline", body))
    return dict(zip(codes, require(found, *(f"out_{neighbour}" for neighbour in codes))))


def main():
    setting = Setting()
    code, _ = trim(setting)
    print(f"code = {code}")

    lone = pulses(setting, code, "lone", [(START, CHARGE)], START + WINDOW)[0]
    print(f"lone_peak_mv = {lone * 1e3:.3f}")

    # leakage in the signal's direction leaves `in` like the collected electrons
    errors = []
    for name, current in (("with", LEAKAGE), ("against", -LEAKAGE)):
        peak = pulses(setting, code, f"leakage_{name}", [(START, CHARGE)], START + WINDOW,
                      f"ileakage in 0 dc {current}")[0]
        errors.append(worst_error_pct([peak], lone))
        print(f"leakage_{name}_peak_mv = {peak * 1e3:.3f}")
    print(f"leakage_error_pct = {max(errors):.3f}")

    train = [(START + index * SPACING, CHARGE) for index in range(TRAIN)]
    peaks = pulses(setting, code, "rate", train, train[-1][0] + WINDOW)
    for index, peak in enumerate(peaks):
        print(f"rate_peak{index + 1}_mv = {peak * 1e3:.3f}")
    print(f"rate_error_pct = {worst_error_pct(peaks[-JUDGED:], lone):.3f}")

    late = START + RECOVERY
    recovered = pulses(setting, code, "recovery", [(START, OVER_RANGE), (late, CHARGE)], late + WINDOW)[1]
    print(f"recovered_peak_mv = {recovered * 1e3:.3f}")
    print(f"recovery_error_pct = {worst_error_pct([recovered], lone):.3f}")

    levels = baselines(setting, code)
    step = max(abs(level - levels[code]) for level in levels.values())
    print(f"baseline_mv = {levels[code] * 1e3:.3f}")
    print(f"baseline_step_mv = {step * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"counting: {error}")
