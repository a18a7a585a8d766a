"""Generates the datasheet's plots (doc/*.png) from the benches' own output in a sign-off build folder.

    python3 doc/plots.py build/signoff/heightshaper
    python3 doc/plots.py build/signoff/heightshaper.sim.channel sequence noise --corners tt

A plot whose input is missing or unreadable is named on stderr and makes the script exit with 1,
after the other plots are drawn. The core's picture comes from layout/picture.py.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CHARGES_FC = [0.5, 1, 2, 4, 6, 8]
CODES = 32
HIT = 1e-6
TARGET_MHZ = 1.0
TOLERANCE = 0.06
DPI = 80

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class MissingInput(Exception):
    pass


def read_columns(path, names):
    """Named columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MissingInput(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MissingInput(f"{path} holds fewer than two rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MissingInput(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError as error:
        raise MissingInput(f"{path}: unparsed row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MissingInput(f"{path}: rows do not match its {len(header)} columns")
    return {name: data[:, header.index(name.lower())] for name in names}


def read_figures(path, names):
    """`name = number` lines of a bench's printed output."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MissingInput(f"cannot read {path}: {error.strerror}") from error
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MissingInput(f"{path} prints no {', '.join(missing)}")
    return [found[name] for name in names]


def read_parameters(folder):
    """gm_0 .. gm_31 from the one parameter file in a model run folder."""
    if not Path(folder).is_dir():
        raise MissingInput(f"no model run in {folder}")
    wanted = [f"gm_{code}" for code in range(CODES)]
    found = []
    for path in sorted(Path(folder).glob("*.txt")):
        pairs = {}
        for line in path.read_text().splitlines():
            words = line.split("#")[0].split()
            if len(words) == 2:
                pairs[words[0].lower()] = words[1]
        if all(name in pairs for name in wanted):
            found.append((path, pairs))
    if len(found) != 1:
        raise MissingInput(f"{folder}: {len(found)} parameter files with gm_0 .. gm_{CODES - 1}, expected one")
    path, pairs = found[0]
    try:
        return np.array([float(pairs[name]) for name in wanted])
    except ValueError as error:
        raise MissingInput(f"{path}: {error}") from error


def color(corner):
    return f"C{CORNERS.index(corner)}"


def channel_folder(build, corner):
    return build / "spec" / "channel" / corner


def new_figure(size):
    # matplotlib is imported only to draw, so the readers and their tests load without it
    from matplotlib.figure import Figure

    return Figure(figsize=size)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def deviation_pct(charges, peaks):
    """Distance of each peak from the least-squares line, in % of the line at the largest charge."""
    charges = np.asarray(charges, dtype=float)
    slope, offset = np.polyfit(charges, peaks, 1)
    line = offset + slope * charges
    return 100 * (np.asarray(peaks) - line) / (offset + slope * charges.max())


def sequence(build, corners, out):
    lanes = ["v(vdd)", "v(rst_n)", "v(xchannel.rep_reset)", "v(xchannel.chop)", "v(xchannel.strobe)", "v(done)",
             "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
    labels = ["vdd", "rst_n", "rep_reset", "chop", "strobe", "done", "code4", "code3", "code2", "code1", "code0"]
    plates = ["v(xchannel.plate_b)", "v(xchannel.v_thl)"]
    wave = read_columns(channel_folder(build, "tt") / "sequence.txt", ["time"] + lanes + plates)
    time = wave["time"] * 1e6
    vdd = wave["v(vdd)"][-1]
    done = np.flatnonzero(wave["v(done)"] > vdd / 2)
    if not done.size:
        raise MissingInput("sequence.txt: done never rises")
    shown = time <= time[done[0]] + 1

    figure = new_figure((7, 6))
    logic, plate = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1.3]})
    for lane, (name, label) in enumerate(zip(lanes, labels)):
        level = len(lanes) - 1 - lane
        logic.plot(time[shown], level + 0.8 * wave[name][shown] / vdd, color="C0", linewidth=0.8)
    logic.set_yticks([len(lanes) - 1 - lane + 0.4 for lane in range(len(lanes))], labels)
    logic.set_ylim(-0.3, len(lanes))
    logic.set_title("power-up and calibration, tt")

    plate.plot(time[shown], wave[plates[0]][shown], linewidth=0.8, label="plate b")
    plate.plot(time[shown], wave[plates[1]][shown], linewidth=0.8, linestyle="--", label="v_thl")
    plate.set_ylabel("V")
    plate.set_xlabel("time (us)")
    plate.legend(loc="upper left", fontsize="small")
    save(figure, out / "calibration_tt.png")


def pulses(build, corners, out):
    shapes = {}
    for corner in corners:
        wave = read_columns(channel_folder(build, corner) / "charge_4fc.txt", ["time", "v(out)"])
        time, level = wave["time"], wave["v(out)"]
        baseline = np.mean(level[(time >= HIT - 0.2e-6) & (time <= HIT)])
        shapes[corner] = ((time - HIT) * 1e6, (level - baseline) * 1e3)

    figure = new_figure((6, 3.6))
    axis = figure.subplots()
    for corner, (time, level) in shapes.items():
        axis.plot(time, level, linewidth=1, color=color(corner), label=corner)
    axis.set_xlim(-0.2, 2)
    axis.set_xlabel("time after the hit (us)")
    axis.set_ylabel("out above baseline (mV)")
    axis.set_title("4 fC after calibration")
    axis.legend(fontsize="small")
    axis.grid(alpha=0.3)
    save(figure, out / "pulse_4fc.png")


def linearity(build, corners, out):
    names = [f"gain_{charge:g}fc_mv_per_fc".replace(".", "p") for charge in CHARGES_FC]
    curves = {}
    for corner in corners:
        *gains, printed = read_figures(channel_folder(build, corner) / "command.log", names + ["inl_pct"])
        deviation = deviation_pct(CHARGES_FC, np.array(gains) * CHARGES_FC)
        # the bench fits the unrounded peaks; the printed gains carry four decimals
        if abs(np.max(np.abs(deviation)) - printed) > 0.005:
            raise MissingInput(f"{corner}: INL from the printed gains {np.max(np.abs(deviation)):.3f} % "
                               f"against inl_pct {printed:.3f} %")
        curves[corner] = (gains, deviation)

    figure = new_figure((8, 3.4))
    gain, error = figure.subplots(1, 2)
    for corner, (gains, deviation) in curves.items():
        gain.plot(CHARGES_FC, gains, marker="o", markersize=3, linewidth=1, color=color(corner), label=corner)
        error.plot(CHARGES_FC, deviation, marker="o", markersize=3, linewidth=1, color=color(corner), label=corner)
    gain.set_xlabel("charge (fC)")
    gain.set_ylabel("peak over charge (mV/fC)")
    gain.set_title("charge gain")
    error.axhline(0, color="black", linewidth=0.5)
    error.set_xlabel("charge (fC)")
    error.set_ylabel("deviation from the line (% FS)")
    error.set_title("INL, 0.5 to 8 fC")
    error.legend(fontsize="small")
    for axis in (gain, error):
        axis.grid(alpha=0.3)
    save(figure, out / "inl.png")


def noise(build, corners, out):
    folder = channel_folder(build, "tt")
    wave = read_columns(folder / "noise_density.txt", ["frequency", "onoise_spectrum"])
    (total,) = read_figures(folder / "command.log", ["noise_uv"])

    figure = new_figure((6, 3.6))
    axis = figure.subplots()
    axis.loglog(wave["frequency"], wave["onoise_spectrum"] * 1e9, linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at out (nV/sqrt(Hz))")
    axis.set_title(f"output noise density, tt ({total:.1f} uV rms, 1 kHz to 100 MHz)")
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "noise_tt.png")


def cutoff(build, corners, out):
    # the low-pass cutoff scales with Gm at fixed capacitors, so the model's Gm at every code is
    # scaled by the cutoff that the channel bench measures at code 16 at the same corner
    curves = {}
    for corner in corners:
        gm = read_parameters(build / "spec" / "model" / corner)
        raw_mhz, code, fc_mhz = read_figures(channel_folder(build, corner) / "command.log",
                                              ["fc_raw_mhz", "code", "fc_mhz"])
        curves[corner] = (raw_mhz * gm / gm[16], code, fc_mhz)

    figure = new_figure((6, 3.6))
    axis = figure.subplots()
    for corner, (curve, code, fc_mhz) in curves.items():
        axis.plot(range(CODES), curve, linewidth=1, color=color(corner), label=corner)
        axis.plot(code, fc_mhz, marker="o", color=color(corner))
    axis.axhspan(TARGET_MHZ * (1 - TOLERANCE), TARGET_MHZ * (1 + TOLERANCE), color="0.85")
    axis.set_xlabel("DAC code")
    axis.set_ylabel("low-pass cutoff (MHz)")
    axis.set_title("cutoff against code, calibrated code marked")
    axis.legend(fontsize="small")
    axis.grid(alpha=0.3)
    save(figure, out / "cutoff_code.png")


PLOTS = {"sequence": sequence, "pulses": pulses, "inl": linearity, "noise": noise, "cutoff": cutoff}


def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots from a sign-off build folder.")
    parser.add_argument("build", type=Path, help="build folder of `signoff run` or `signoff sim`")
    parser.add_argument("plots", nargs="*", help="plots to draw: " + ", ".join(PLOTS) + " (all by default)")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS,
                        help="corners of the corner plots (all five by default)")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent, help="folder of the PNGs")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error("unknown plot " + ", ".join(unknown))
    if not (arguments.build / "spec").is_dir():
        sys.exit(f"plots: {arguments.build} holds no spec folder of a sign-off run")

    failures = []
    for name in arguments.plots or list(PLOTS):
        try:
            PLOTS[name](arguments.build, arguments.corners, arguments.out)
        except MissingInput as error:
            failures.append(f"{name}: {error}")
    for failure in failures:
        print("plots: " + failure, file=sys.stderr)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
