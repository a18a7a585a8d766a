import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_read_parameters_skips_comments_and_blank_lines(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("# heightshaper model parameters at tt\n\ngm_0 1.736e-05\nc_out 7.1e-12  # trailing\n")
    assert model_records.read_parameters(path) == {"gm_0": 1.736e-05, "c_out": 7.1e-12}


def test_read_parameters_rejects_garbled_lines(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("gm_0 1.736e-05 extra\n")
    with pytest.raises(MeasureError):
        model_records.read_parameters(path)
    path.write_text("gm_0 fast\n")
    with pytest.raises(MeasureError):
        model_records.read_parameters(path)
    with pytest.raises(MeasureError):
        model_records.read_parameters(tmp_path / "missing.txt")


def test_model_cutoff_of_a_butterworth_section():
    # c_out = c_lp1 / 2 gives Q = 1/sqrt(2), whose cutoff is w0 = G / sqrt(c_lp1 c_out)
    values = {"shaper_units": 2, "gm_16": 26e-6, "c_lp1": 12e-12, "c_out": 6e-12, "lowpass_lag": 0.0}
    expected = 2 * 26e-6 / math.sqrt(72e-24) / (2 * math.pi)
    assert model_records.model_cutoff_hz(values, 16) == pytest.approx(expected, rel=1e-9)
    assert model_records.model_cutoff_hz(dict(values, gm_16=52e-6), 16) == pytest.approx(2 * expected, rel=1e-9)


def test_model_cutoff_falls_behind_a_lag():
    values = {"shaper_units": 2, "gm_16": 26e-6, "c_lp1": 12e-12, "c_out": 6e-12, "lowpass_lag": 0.0}
    alone = model_records.model_cutoff_hz(values, 16)
    lagged = model_records.model_cutoff_hz(dict(values, lowpass_lag=30e-9), 16)
    assert 0.9 * alone < lagged < 0.99 * alone


def test_model_cutoff_needs_its_code():
    with pytest.raises(MeasureError):
        model_records.model_cutoff_hz({"shaper_units": 2, "c_lp1": 12e-12, "c_out": 6e-12, "lowpass_lag": 0.0}, 3)
    with pytest.raises(MeasureError):
        model_records.model_cutoff_hz({"shaper_units": 2, "gm_3": 26e-6, "c_lp1": 12e-12, "c_out": 6e-12}, 3)


def test_channel_parameters_without_spread_keep_the_corner():
    values = {"c_lp1": 12e-12, "c_out": 7e-12, "c_hp": 17e-12, "c_hp_node": 0.1e-12, "replica_gain": 0.88,
              "replica_gain_slope": -0.002, "comparator_offset": 0.0, "time_step": 0.25e-9, "gm_16": 26e-6,
              "lowpass_lag": 30e-9}
    sigmas = {"omega0": 0, "quality": 0, "tau": 0, "tracking": 0, "offset": 0}
    channel = model_records.channel_parameters(values, sigmas, random.Random(1))
    assert channel == dict(values, time_step=model_records.MISMATCH_TIME_STEP)


def test_channel_parameters_move_the_cutoff_and_the_replica_together():
    values = {"c_lp1": 12e-12, "c_out": 7e-12, "c_hp": 17e-12, "c_hp_node": 0.1e-12, "replica_gain": 0.88,
              "replica_gain_slope": -0.002, "comparator_offset": 0.0, "time_step": 0.25e-9, "gm_16": 26e-6, "shaper_units": 2,
              "lowpass_lag": 30e-9}
    sigmas = {"omega0": 0.05, "quality": 0, "tau": 0, "tracking": 0, "offset": 0}
    for seed in range(5):
        channel = model_records.channel_parameters(values, sigmas, random.Random(seed))
        factor = model_records.model_cutoff_hz(channel, 16) / model_records.model_cutoff_hz(values, 16)
        assert channel["replica_gain"] / values["replica_gain"] == pytest.approx(factor, rel=1e-9)
        assert channel["replica_gain_slope"] / values["replica_gain_slope"] == pytest.approx(factor, rel=1e-9)
        assert channel["c_out"] / channel["c_lp1"] == pytest.approx(values["c_out"] / values["c_lp1"], rel=1e-9)
        # tau_hp w0 holds too
        assert channel["c_hp"] * factor == pytest.approx(values["c_hp"], rel=1e-9)


def test_sample_figures_reads_each_sample_and_needs_enough(tmp_path):
    for index, offset in enumerate([0.42, -0.83, 1.37]):
        folder = tmp_path / "spec" / "comparator" / f"tt_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"resolves_3mv = 1\ncmp_offset_mv = {offset}\n")
    samples = model_records.sample_figures(tmp_path, ["cmp_offset_mv"])
    assert sorted(sample["cmp_offset_mv"] for sample in samples) == [-0.83, 0.42, 1.37]
    with pytest.raises(MeasureError):
        model_records.sample_figures(tmp_path, ["fixed_f0_mhz"])


def test_relative_sigma():
    assert model_records.relative_sigma([0.9, 1.0, 1.1]) == pytest.approx(0.1, rel=1e-12)


def test_model_sources_are_the_model_without_its_tops():
    sources = [path.relative_to(model_records.ROOT).as_posix() for path in model_records.model_sources()]
    assert "model/heightshaper.sv" in sources and "rtl/cal_sar.sv" in sources
    assert not any(source.startswith("model/model_") for source in sources)


def test_model_sources_fail_on_a_missing_list_or_file(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "SOURCES", tmp_path / "sources.f")
    with pytest.raises(MeasureError):
        model_records.model_sources()
    (tmp_path / "sources.f").write_text("model/heightshaper.sv\nmodel/missing.sv\n")
    with pytest.raises(MeasureError):
        model_records.model_sources()
    (tmp_path / "sources.f").write_text("\n")
    with pytest.raises(MeasureError):
        model_records.model_sources()
