import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules as RULES  # noqa: E402

ONE_VIOLATION = [
    ("lu_far", "lu_b_violations"),
    ("metal1_close", "metal1_space_0.22_violations"),
    ("metal2_close", "metal2_space_0.24_violations"),
    ("metal3_plate_close", "metal3_space_0.6_violations"),
    ("topmetal2_close", "topmetal2_space_5_violations"),
    ("metal1_plate_close", "metal1_space_0.6_violations"),
    ("metal2_plate_close", "metal2_space_0.6_violations"),
    ("metal4_plate_close", "metal4_space_0.6_violations"),
    ("metal5_plate_close", "metal5_space_0.6_violations"),
    ("metal3_close", "metal3_space_0.24_violations"),
    ("metal4_close", "metal4_space_0.24_violations"),
    ("metal5_close", "metal5_space_0.24_violations"),
]


def run(gds):
    done = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(gds)], capture_output=True, text=True)
    counts = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and not line.startswith(" "))
    return done.returncode, {name: int(value) for name, value in counts.items()}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    subprocess.run([sys.executable, str(ROOT / "tests/cases/rule_cases.py"), str(folder)], check=True, capture_output=True)
    return folder


def test_clean_layout_passes(cases):
    code, counts = run(cases / "clean.gds")
    assert code == 0
    assert counts["n_plus_areas"] == 1 and counts["substrate_ties"] == 1
    assert all(value == 0 for name, value in counts.items() if name.endswith("_violations"))


@pytest.mark.parametrize("case, rule", ONE_VIOLATION)
def test_one_violation_is_found(cases, case, rule):
    code, counts = run(cases / f"{case}.gds")
    assert code == 1
    assert counts[rule] == 1
    assert sum(value for name, value in counts.items() if name.endswith("_violations")) == 1


def test_missing_gds_fails(tmp_path):
    code, counts = run(tmp_path / "absent.gds")
    assert code != 0 and not counts


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, counts = run(path)
    assert code != 0 and not counts


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, counts = run(path)
    assert code != 0 and not counts


def test_every_rule_has_a_case():
    rules = {f"{layer.lower()}_space_{space:g}_violations" for layer, _, _, space in RULES.WIDE_SPACING}
    covered = {rule for _, rule in ONE_VIOLATION}
    assert rules | {"lu_b_violations"} == covered
