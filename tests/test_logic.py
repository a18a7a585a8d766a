import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logic import count, reset_unknowns  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_count_reads_the_last_value():
    log = "12.3 ns: ideal comparator, target 4, logic_nominal: code 2, not 3\nfailures = 3\n"
    assert count(log, "failures") == 3
    assert count("failures = 0\nlogic_tb.sv:183: $finish called at 396850000 (1ps)\n", "failures") == 0


def test_missing_or_garbled_count_fails():
    for log in ["", "failures =\n", "failures = many\n", "failures = 1.5\n", "failures = -1\n", "unknown_outputs = 0\n"]:
        with pytest.raises(MeasureError):
            count(log, "failures")


def test_count_fails_after_fatal():
    log = "FATAL: model/heightshaper.sv:23: tests/cases/logic_nominal.txt: no value for c_rep\nfailures = 0\n"
    with pytest.raises(MeasureError):
        count(log, "failures")


def test_reset_unknowns_need_samples():
    assert reset_unknowns("samples = 710\nunknown_outputs = 32\n") == 32
    assert reset_unknowns("samples = 710\nunknown_outputs = 0\n") == 0
    with pytest.raises(MeasureError):
        reset_unknowns("samples = 0\nunknown_outputs = 0\n")
    with pytest.raises(MeasureError):
        reset_unknowns("unknown_outputs = 0\n")


def test_cases_match_their_script(tmp_path):
    cases = Path(__file__).resolve().parent / "cases"
    sys.path.insert(0, str(cases))
    import logic_cases
    for name, target in logic_cases.TARGETS.items():
        written = logic_cases.write(tmp_path, name, target)
        assert written.read_text() == (cases / f"{name}.txt").read_text()
