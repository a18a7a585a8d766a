import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import inl_percent  # noqa: E402

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def test_read_columns_by_name(tmp_path):
    table = tmp_path / "pulse.txt"
    table.write_text(" time            v(out)\n 0.0e+00  5.9e-01\n 1.0e-09  6.1e-01\n 2.0e-09  6.3e-01\n")
    wave = plots.read_columns(table, ["v(out)", "time"])
    assert wave["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert wave["v(out)"] == pytest.approx([0.59, 0.61, 0.63])


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n 0 1\n",
    " time v(done)\n 0 1\n 1 2\n",
    " time v(out)\n 0 1\n 1 x\n",
    " time v(out)\n 0 1\n 1 2 3\n",
])
def test_read_columns_fails_on_short_or_garbled_tables(tmp_path, text):
    table = tmp_path / "pulse.txt"
    table.write_text(text)
    with pytest.raises(plots.MissingInput):
        plots.read_columns(table, ["time", "v(out)"])


def test_read_columns_fails_on_a_missing_file(tmp_path):
    with pytest.raises(plots.MissingInput):
        plots.read_columns(tmp_path / "absent.txt", ["time"])


def test_read_figures_takes_printed_lines_only(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 16\nfc_raw_mhz = 0.9983\ntop0   =  6.75e-01 at=  1.79e-05\n")
    assert plots.read_figures(log, ["fc_raw_mhz", "code"]) == [0.9983, 16]
    with pytest.raises(plots.MissingInput):
        plots.read_figures(log, ["top0"])


def test_deviation_matches_the_bench_inl():
    charges = [0.5, 1, 2, 4, 6, 8]
    peaks = [0.5 * 9.5, 9.52, 2 * 9.53, 4 * 9.5, 6 * 9.46, 8 * 9.3]
    deviation = plots.deviation_pct(charges, peaks)
    assert np.max(np.abs(deviation)) == pytest.approx(inl_percent(charges, peaks), rel=1e-9)
    assert plots.deviation_pct(charges, [2 * q + 1 for q in charges]) == pytest.approx(np.zeros(6), abs=1e-12)


def parameter_file(path, codes=range(32)):
    path.write_text("# model parameters\n" + "".join(f"gm_{code} {1e-6 * (code + 10)}\n" for code in codes))


def test_read_parameters_takes_the_one_file_with_every_code(tmp_path):
    parameter_file(tmp_path / "model.txt")
    parameter_file(tmp_path / "partial.txt", codes=range(16))
    (tmp_path / "pulse_model.txt").write_text("0 0.5\n1e-9 0.6\n")
    gm = plots.read_parameters(tmp_path)
    assert gm[0] == pytest.approx(10e-6) and gm[31] == pytest.approx(41e-6)


def test_read_parameters_fails_on_none_or_two(tmp_path):
    with pytest.raises(plots.MissingInput):
        plots.read_parameters(tmp_path / "absent")
    with pytest.raises(plots.MissingInput):
        plots.read_parameters(tmp_path)
    parameter_file(tmp_path / "model.txt")
    parameter_file(tmp_path / "copy.txt")
    with pytest.raises(plots.MissingInput):
        plots.read_parameters(tmp_path)


def test_missing_input_fails_and_draws_nothing(tmp_path):
    (tmp_path / "build/spec/channel/tt").mkdir(parents=True)
    result = subprocess.run([sys.executable, str(ROOT / "doc/plots.py"), str(tmp_path / "build"),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "sequence" in result.stderr and "cutoff" in result.stderr
    assert not list(tmp_path.glob("*.png"))
