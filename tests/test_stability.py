import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stability  # noqa: E402
from measure import MeasureError, double_injection, phase_margin  # noqa: E402


def decades(start, stop, per_decade=200):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def two_pole_loop(frequencies, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def two_pole_margin(gain, first, second):
    """Crossover and margin of gain / ((1 + jf/first)(1 + jf/second)) by bisection on |T| = 1."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


@pytest.mark.parametrize("second", [5e6, 20e6, 100e6])
def test_phase_margin_of_a_two_pole_loop(second):
    frequencies = decades(1e3, 1e10)
    margin, crossover = phase_margin(frequencies, two_pole_loop(frequencies, 1000, 10e3, second))
    expected_margin, expected_crossover = two_pole_margin(1000, 10e3, second)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)


def test_phase_margin_unwraps_past_180_deg():
    # a third pole takes the phase past -180 deg above the crossover; the margin must not jump by 360
    frequencies = decades(1e3, 1e10)
    loop = [value / (1 + 1j * f / 30e6) ** 2 for f, value in zip(frequencies, two_pole_loop(frequencies, 1000, 10e3, 50e6))]
    margin, _ = phase_margin(frequencies, loop)
    assert 0 < margin < 60


def polar_loop(magnitudes, phases_deg):
    return [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases_deg)]


def test_phase_margin_takes_the_worst_of_two_crossings_in_either_order():
    frequencies = [1e6, 2e6, 4e6, 8e6, 16e6, 32e6]
    magnitudes = [10, 2, 0.5, 0.5, 2, 0.5]
    # margins of 70 and 30 deg at the two falling crossings, then the same in the other order
    early_good = polar_loop(magnitudes, [-90, -110, -110, -150, -150, -150])
    early_bad = polar_loop(magnitudes, [-90, -150, -150, -110, -110, -110])
    assert phase_margin(frequencies, early_good)[0] == pytest.approx(30)
    assert phase_margin(frequencies, early_bad)[0] == pytest.approx(30)
    assert phase_margin(frequencies, early_good)[1] > phase_margin(frequencies, early_bad)[1] > 2e6


def test_phase_margin_fails_without_a_crossover_or_on_bad_input():
    frequencies = decades(1e3, 1e6, 10)
    with pytest.raises(MeasureError):
        phase_margin(frequencies, two_pole_loop(frequencies, 1000, 10e3, 20e6))
    with pytest.raises(MeasureError):
        phase_margin(frequencies[:-1], two_pole_loop(frequencies, 1000, 10e3, 20e6))
    with pytest.raises(MeasureError):
        phase_margin(list(reversed(frequencies)), two_pole_loop(frequencies, 1000, 10e3, 20e6))
    with pytest.raises(MeasureError):
        phase_margin(frequencies[:2], [10, 0.1])
    with pytest.raises(MeasureError):
        phase_margin(frequencies, [0] * len(frequencies))


@pytest.mark.parametrize("output_resistance, load", [(1e3, 1e6 / (1 + 2j)), (1e6, 1e3 / (1 - 0.5j)), (50.0, 50.0 + 30j)])
def test_double_injection_is_exact_for_a_transconductor_with_any_source_and_load(output_resistance, load):
    # a transconductance g from the load's voltage back into the amplifier's node, with its output
    # resistance to ground; the true loop gain is g (Ro || ZL)
    g = 2e-3 * cmath.exp(-0.7j)
    voltage = output_resistance * (g + 1 / load)
    current = load * (g + 1 / output_resistance)
    (loop,) = double_injection([voltage], [current])
    assert loop == pytest.approx(g * output_resistance * load / (output_resistance + load), rel=1e-12)
    (swapped,) = double_injection([current], [voltage])
    assert swapped == pytest.approx(loop, rel=1e-12)


def test_double_injection_of_an_ideal_voltage_or_current_output():
    (voltage_side,) = double_injection([25.0], [1e12])
    (current_side,) = double_injection([1e12], [25.0])
    assert voltage_side == pytest.approx(25.0, rel=1e-9)
    assert current_side == pytest.approx(25.0, rel=1e-9)


def test_double_injection_rejects_bad_input():
    with pytest.raises(MeasureError):
        double_injection([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        double_injection([], [])
    with pytest.raises(MeasureError):
        double_injection([-1.0], [-1.0])


class Fixed:
    vdd = 1.2

    def __init__(self, netlist):
        self.netlist = str(netlist)


CSA = """.subckt csa in csa_out pz hold ibias vdd vss
xamplifier in csa_out hold ibias vdd vss csa_amplifier
xfeedback in csa_out pz cz czref nsink hold boost ibias vdd vss csa_feedback
.ends csa
"""


def test_cut_brings_the_amplifier_output_apart_from_its_load(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CSA)
    text = stability.cut_channel(Fixed(netlist))
    assert ".subckt csa_cut in csa_out pz hold ibias vdd vss follower" in text
    assert "xamplifier in follower hold ibias vdd vss csa_amplifier" in text
    assert "xfeedback in csa_out pz" in text
    assert "xcsa in csa_out pz hold ib_csa vdd vss follower csa_cut" in text
    header = next(line for line in text.splitlines() if line.startswith(".subckt channel_cut"))
    assert header.endswith("vdd vss follower csa_out")


def test_cut_fails_on_a_netlist_without_one_amplifier(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CSA.replace("csa_amplifier\n", "csa_other\n"))
    with pytest.raises(MeasureError):
        stability.cut_channel(Fixed(netlist))
    netlist.write_text(CSA + CSA)
    with pytest.raises(MeasureError):
        stability.cut_channel(Fixed(netlist))
    netlist.write_text("")
    with pytest.raises(MeasureError):
        stability.cut_channel(Fixed(netlist))
