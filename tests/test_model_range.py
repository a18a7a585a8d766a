import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_records  # noqa: E402
from measure import figures  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases/logic_nominal.txt"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    sources = [str(source) for source in model_records.model_sources()]
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *sources, str(model_records.ROOT / "model/model_run.sv")],
                   check=True, capture_output=True)
    return path


def run(program, folder, values, charge):
    folder.mkdir(exist_ok=True)
    model_records.write_parameters(folder / "model.txt", values, "range test")
    result = subprocess.run(["vvp", "-n", str(program), f"+charge={charge}"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_large_charge_stops_at_the_ceiling(program, tmp_path):
    values = model_records.read_parameters(CASE)
    peaks = {}
    for charge in (4, 95):
        code, log = run(program, tmp_path / f"charge_{charge}", values, charge)
        assert code == 0 and "FATAL" not in log
        peaks[charge] = figures(log)["peak_mv"] * 1e-3
    # a clipped hit is a step of the ceiling's height, shaped like any other
    shaping = peaks[4] / (4e-15 * values["csa_gain"])
    assert math.isfinite(peaks[95])
    assert peaks[95] == pytest.approx(values["csa_ceiling"] * shaping, rel=0.05)


def test_diverging_state_stops_the_model(program, tmp_path):
    values = dict(model_records.read_parameters(CASE), c_out=0.0)
    code, log = run(program, tmp_path, values, 4)
    assert code != 0
    assert "not finite" in log


def test_ota_is_held_where_its_cubic_turns_back(program, tmp_path):
    # gm3 = -0.8 gm turns the cubic back at 0.65 V, well below a 2 V ceiling
    values = dict(model_records.read_parameters(CASE), csa_ceiling=2.0)
    code, log = run(program, tmp_path, values, 95)
    assert code == 0 and "FATAL" not in log
    assert math.isfinite(figures(log)["peak_mv"])


def new_feedback(values):
    # 0.15 nA at rest, 40 mV, the pole-zero copies sized as C_hp/Cf, 2.5 uA of follower bias, and a
    # servo with 25 mV of offset
    return dict(values, reset_current=0.15e-9, reset_slope=0.04, follower_current=2.5e-6,
                pole_zero_ratio=values["c_hp"] * values["csa_gain"], servo_offset=0.025, servo_current=1e-15,
                servo_rate=200.0, csa_ceiling=0.6)


def pulse(folder):
    return [tuple(float(word) for word in line.split()) for line in (folder / "pulse_model.txt").read_text().splitlines()]


def test_new_feedback_cancels_the_pole_zero_and_recovers(program, tmp_path):
    values = new_feedback(model_records.read_parameters(CASE))
    peaks = {}
    for name, options in (("lone", []), ("leakage", ["+leakage=5e-9"]), ("recovery", ["+over_range=80"])):
        folder = tmp_path / name
        folder.mkdir()
        model_records.write_parameters(folder / "model.txt", values, "new feedback")
        result = subprocess.run(["vvp", "-n", str(program), "+charge=4", "+no_cutoff", *options], cwd=folder,
                                capture_output=True, text=True, timeout=300)
        log = result.stdout + result.stderr
        assert result.returncode == 0 and "FATAL" not in log
        peaks[name] = figures(log)["peak_mv"]
        if name == "lone":
            rows = pulse(folder)
            # the copies cancel the reset's decay at hp, so the tail neither undershoots nor lingers
            assert min(value for _, value in rows) > -0.005 * peaks[name] * 1e-3
            assert abs(rows[-1][1]) < 0.01 * peaks[name] * 1e-3
    assert peaks["leakage"] == pytest.approx(peaks["lone"], rel=0.01)
    assert peaks["recovery"] == pytest.approx(peaks["lone"], rel=0.02)


def test_without_pole_zero_copies_the_pulse_undershoots(program, tmp_path):
    values = dict(new_feedback(model_records.read_parameters(CASE)), pole_zero_ratio=0.0)
    model_records.write_parameters(tmp_path / "model.txt", values, "no copies")
    result = subprocess.run(["vvp", "-n", str(program), "+charge=4", "+no_cutoff"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0
    peak = figures(result.stdout)["peak_mv"] * 1e-3
    assert min(value for _, value in pulse(tmp_path)) < -0.02 * peak
