"""Records on the real-number model: INL in fine steps, the cutoff over temperature, and many channels with mismatch."""

import argparse
import math
import random
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, figures, inl_percent, lagged_lowpass_cutoff_hz, require

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "model/sources.f"
CUTOFF_LIMITS = (0.94e6, 1.06e6)
CHARGE_FC = 4.0
# 1 ns against the bench's 0.25 ns moves the 4 fC peak by about 0.2 %, the same in every channel
MISMATCH_TIME_STEP = 1e-9


def read_parameters(path):
    """A model parameter file as a dict; every line is `name value`, and # starts a comment."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}: not a `name value` line: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError as error:
            raise MeasureError(f"{path}: {words[0]} is not a number") from error
    return values


def write_parameters(path, values, heading):
    Path(path).write_text(f"# {heading}\n" + "".join(f"{name} {value:.6e}\n" for name, value in values.items()))


def model_cutoff_hz(values, code):
    """-3 dB frequency of the model's low-pass at a code: w0 = G/sqrt(c_lp1 c_out), Q = sqrt(c_out/c_lp1),
    behind its lag."""
    missing = [name for name in ("shaper_units", f"gm_{code}", "c_lp1", "c_out", "lowpass_lag") if name not in values]
    if missing:
        raise MeasureError("parameters missing: " + ", ".join(missing))
    section = values["shaper_units"] * values[f"gm_{code}"]
    omega0 = section / math.sqrt(values["c_lp1"] * values["c_out"])
    return lagged_lowpass_cutoff_hz(omega0, math.sqrt(values["c_out"] / values["c_lp1"]), values["lowpass_lag"])


def model_sources():
    """The model's own sources with cal_sar, from the list beside them, without a testbench top."""
    try:
        lines = SOURCES.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {SOURCES}: {error}") from error
    sources = [ROOT / line.strip() for line in lines if line.strip()]
    missing = [str(source) for source in sources if not source.is_file()]
    if not sources or missing:
        raise MeasureError(f"{SOURCES}: no sources or missing files: {', '.join(missing)}")
    return sources


def run(folder, top, arguments=()):
    """Compile the model with a bench top into folder and run it there; the log's text."""
    program = folder / "model_records.vvp"
    sources = [str(source) for source in model_sources()] + [str(top)]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError("the model does not compile:\n" + compiled.stdout + compiled.stderr)
    result = subprocess.run(["vvp", "-n", program.name, *arguments], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "model_records.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log:
        raise MeasureError(f"the model failed, see {folder / 'model_records.log'}")
    return log


def inl(arguments):
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(arguments.parameters, folder / "model.txt")
    log = run(folder, ROOT / "model/model_inl.sv", [f"+step={arguments.step}"])
    hits = [line.split()[1:] for line in log.splitlines() if line.startswith("hit ")]
    if len(hits) < 3:
        raise MeasureError(f"only {len(hits)} hits in {folder / 'model_records.log'}")
    charges = [float(charge) for charge, _ in hits]
    peaks = [float(peak) for _, peak in hits]
    (folder / "inl.txt").write_text("".join(f"{charge:.3f} {peak:.6e}\n" for charge, peak in zip(charges, peaks)))
    print(f"code = {int(require(figures(log), 'code')[0])}")
    print(f"hits = {len(hits)}")
    print(f"gain_first_mv_per_fc = {1e3 * peaks[0] / charges[0]:.4f}")
    print(f"gain_last_mv_per_fc = {1e3 * peaks[-1] / charges[-1]:.4f}")
    print(f"inl_pct = {inl_percent(charges, peaks):.4f}")


def temperature(arguments):
    """Each run folder holds a model bench's parameter file and the model's log at one temperature."""
    runs = []
    for folder in map(Path, arguments.runs):
        values = read_parameters(folder / "model.txt")
        code = int(require(figures((folder / "model.log").read_text()), "code")[0])
        runs.append((folder.name, values, code))
    reference = next((entry for entry in runs if entry[0] == arguments.reference), None)
    if reference is None:
        raise MeasureError(f"no run named {arguments.reference}")
    fixed = reference[2] if arguments.code is None else arguments.code
    print(f"fixed_code = {fixed}")
    print("| run | gm at the fixed code (uS) | cutoff at the fixed code (MHz) | calibrated code | cutoff after calibration (MHz) |")
    print("|---|---|---|---|---|")
    for name, values, code in runs:
        print(f"| {name} | {values[f'gm_{fixed}'] * 1e6:.2f} | {model_cutoff_hz(values, fixed) / 1e6:.4f} | {code} | "
              f"{model_cutoff_hz(values, code) / 1e6:.4f} |")


def sample_figures(folder, names):
    """The figures that each mismatch sample of a signoff run printed, one dict a sample."""
    samples = []
    logs = sorted(Path(folder).glob("spec/*/*/command.log")) + sorted(Path(folder).glob("spec/*/*/run.log"))
    for log in logs:
        found = figures(log.read_text())
        if all(name in found for name in names):
            samples.append({name: found[name] for name in names})
    if len(samples) < 3:
        raise MeasureError(f"{folder}: {len(samples)} samples with {', '.join(names)}, at least 3 needed")
    return samples


def relative_sigma(values):
    return statistics.stdev(values) / statistics.mean(values)


def mismatch_sigmas(comparator_run, cutoff_run):
    """Sigmas from the samples: comparator offset (V), and the shaper's w0, Q, tau_hp w0 and the
    replica's Gm/C against the shaper's, each relative."""
    offsets = [sample["cmp_offset_mv"] * 1e-3 for sample in sample_figures(comparator_run, ["cmp_offset_mv"])]
    names = ["fixed_f0_mhz", "fixed_quality", "fixed_tau_hp_ns", "fixed_replica_ratio"]
    samples = sample_figures(cutoff_run, names)
    return {
        "offset": statistics.stdev(offsets),
        "omega0": relative_sigma([sample["fixed_f0_mhz"] for sample in samples]),
        "quality": relative_sigma([sample["fixed_quality"] for sample in samples]),
        "tau": relative_sigma([sample["fixed_f0_mhz"] * sample["fixed_tau_hp_ns"] for sample in samples]),
        "tracking": relative_sigma([sample["fixed_replica_ratio"] / sample["fixed_f0_mhz"] for sample in samples]),
        "samples": (len(offsets), len(samples)),
    }


def channel_parameters(values, sigmas, draw):
    """One channel's parameters: the corner's, with its shaper, replica and comparator drawn apart."""
    omega0 = draw.gauss(1, sigmas["omega0"])
    quality = draw.gauss(1, sigmas["quality"])
    tau = draw.gauss(1, sigmas["tau"])
    tracking = draw.gauss(1, sigmas["tracking"])
    channel = dict(values)
    channel["time_step"] = MISMATCH_TIME_STEP
    channel["c_lp1"] = values["c_lp1"] / (omega0 * quality)
    channel["c_out"] = values["c_out"] * quality / omega0
    channel["lowpass_lag"] = values["lowpass_lag"] / omega0
    channel["c_hp"] = values["c_hp"] * tau / omega0
    channel["c_hp_node"] = values["c_hp_node"] * tau / omega0
    channel["replica_gain"] = values["replica_gain"] * omega0 * tracking
    channel["replica_gain_slope"] = values["replica_gain_slope"] * omega0 * tracking
    channel["comparator_offset"] = draw.gauss(0, sigmas["offset"])
    return channel


def channels_top(count, charge):
    lines = ["`timescale 1ns / 1ps", "", "module channels;", "",
             "    logic clk = 1'b0, rst_n = 1'b0;",
             f"    logic [{count - 1}:0] done;",
             "    real peak [0:%d];" % (count - 1), "",
             "    always #50 clk = ~clk;", ""]
    for k in range(count):
        lines += [f"    logic [4:0] code_{k};", f"    real out_{k};",
                  f'    heightshaper_model #(.PARAMETERS("channel_{k}.txt")) channel_{k} '
                  f"(.clk(clk), .rst_n(rst_n), .done(done[{k}]), .code(code_{k}), .out(out_{k}));"]
    lines += ["", "    initial begin", "        #1000.0 rst_n = 1'b1;", "        #20000.0;",
              "        if (done !== '1)", '            $fatal(1, "a channel did not finish its calibration");']
    lines += [f"        peak[{k}] = 0.0;" for k in range(count)]
    lines += [f"        channel_{k}.hit({charge});" for k in range(count)]
    lines += ["        repeat (1000) begin", "            #2.0;"]
    lines += [f"            if (out_{k} > peak[{k}]) peak[{k}] = out_{k};" for k in range(count)]
    lines += ["        end"]
    lines += [f'        $display("channel {k} %0d %.6e", code_{k}, peak[{k}]);' for k in range(count)]
    lines += ["        $finish;", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def mismatch(arguments):
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    values = read_parameters(arguments.parameters)
    sigmas = mismatch_sigmas(arguments.comparator, arguments.cutoff)
    draw = random.Random(arguments.seed)
    channels = [channel_parameters(values, sigmas, draw) for _ in range(arguments.channels)]
    for k, channel in enumerate(channels):
        write_parameters(folder / f"channel_{k}.txt", channel, f"channel {k}, seed {arguments.seed}")
    top = folder / "channels.sv"
    top.write_text(channels_top(len(channels), CHARGE_FC))
    log = run(folder, top)
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("channel ")]
    if len(rows) != len(channels):
        raise MeasureError(f"{len(rows)} of {len(channels)} channels reported")
    codes = [int(code) for _, code, _ in rows]
    cutoffs = [model_cutoff_hz(channel, code) for channel, code in zip(channels, codes)]
    gains = [float(peak) / CHARGE_FC * 1e3 for _, _, peak in rows]
    outside = sum(not CUTOFF_LIMITS[0] <= cutoff <= CUTOFF_LIMITS[1] for cutoff in cutoffs)
    (folder / "channels.txt").write_text("".join(f"{k} {code} {cutoff:.6e} {gain:.6f}\n" for k, (code, cutoff, gain)
                                                 in enumerate(zip(codes, cutoffs, gains))))
    print(f"channels = {len(channels)}")
    print(f"samples_comparator = {sigmas['samples'][0]}")
    print(f"samples_cutoff = {sigmas['samples'][1]}")
    print(f"sigma_offset_mv = {sigmas['offset'] * 1e3:.3f}")
    print(f"sigma_omega0_pct = {sigmas['omega0'] * 100:.3f}")
    print(f"sigma_quality_pct = {sigmas['quality'] * 100:.3f}")
    print(f"sigma_tau_pct = {sigmas['tau'] * 100:.3f}")
    print(f"sigma_tracking_pct = {sigmas['tracking'] * 100:.3f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"fc_mean_mhz = {statistics.mean(cutoffs) / 1e6:.4f}")
    print(f"fc_sigma_pct = {100 * relative_sigma(cutoffs):.3f}")
    print(f"fc_min_mhz = {min(cutoffs) / 1e6:.4f}")
    print(f"fc_max_mhz = {max(cutoffs) / 1e6:.4f}")
    print(f"fc_outside = {outside}")
    print(f"gain_mean_mv_per_fc = {statistics.mean(gains):.4f}")
    print(f"gain_sigma_pct = {100 * relative_sigma(gains):.3f}")
    print(f"gain_min_mv_per_fc = {min(gains):.4f}")
    print(f"gain_max_mv_per_fc = {max(gains):.4f}")


def main():
    parser = argparse.ArgumentParser()
    records = parser.add_subparsers(dest="record", required=True)
    command = records.add_parser("inl")
    command.add_argument("parameters")
    command.add_argument("out")
    command.add_argument("--step", type=float, default=0.1)
    command.set_defaults(action=inl)
    command = records.add_parser("temperature")
    command.add_argument("runs", nargs="+")
    command.add_argument("--reference", required=True)
    command.add_argument("--code", type=int)
    command.set_defaults(action=temperature)
    command = records.add_parser("mismatch")
    command.add_argument("parameters")
    command.add_argument("out")
    command.add_argument("--comparator", required=True)
    command.add_argument("--cutoff", required=True)
    command.add_argument("--channels", type=int, default=1000)
    command.add_argument("--seed", type=int, default=1)
    command.set_defaults(action=mismatch)
    arguments = parser.parse_args()
    arguments.action(arguments)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_records: {error}")
