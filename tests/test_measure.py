import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import channel_run  # noqa: E402
from measure import (ELECTRON, MeasureError, code_from_levels, cutoff_hz, disturbance_rms,  # noqa: E402
                     enc_electrons, figures, inl_percent, local_peaks, peaking_db, read_table,
                     require, worst_error_pct)


def butterworth(frequencies, corner):
    return [1 / math.sqrt(1 + (f / corner) ** 4) for f in frequencies]


def decades(start, stop, per_decade=40):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_figures_reads_meas_and_print_lines():
    log = "t_done              =  1.595000e-05\nnoise_out = 1.3400000000e-04\ntpd = 3.2e-10 targ= 1.8e-09\nNo. of Data Rows : 432\n"
    found = figures(log)
    assert found == {"t_done": 1.595e-05, "noise_out": 1.34e-04, "tpd": 3.2e-10}


def test_require_fails_on_missing_or_nan():
    with pytest.raises(MeasureError):
        require({"a": 1.0}, "a", "b")
    with pytest.raises(MeasureError):
        require({"a": float("nan")}, "a")


def test_code_from_levels_msb_first():
    assert code_from_levels([1.2, 0, 0, 0, 0], 1.2) == 16
    assert code_from_levels([0, 0, 0, 0, 1.2], 1.2) == 1
    assert code_from_levels([1.08, 0.02, 1.07, 0.0, 1.08], 1.08) == 21


def test_code_from_levels_rejects_undecided_and_short():
    with pytest.raises(MeasureError):
        code_from_levels([1.2, 0.6, 0, 0, 0], 1.2)
    with pytest.raises(MeasureError):
        code_from_levels([1.2, 0, 0, 0], 1.2)


@pytest.mark.parametrize("corner", [0.94e6, 1.0e6, 2.0e6])
def test_cutoff_of_butterworth(corner):
    frequencies = decades(1e4, 2e7)
    assert cutoff_hz(frequencies, butterworth(frequencies, corner)) == pytest.approx(corner, rel=2e-3)


def test_cutoff_uses_low_frequency_gain_as_reference():
    frequencies = decades(1e4, 2e7)
    scaled = [0.25 * value for value in butterworth(frequencies, 1e6)]
    assert cutoff_hz(frequencies, scaled) == pytest.approx(1e6, rel=2e-3)


def test_cutoff_fails_without_a_corner_or_with_bad_input():
    frequencies = decades(1e4, 1e5)
    with pytest.raises(MeasureError):
        cutoff_hz(frequencies, butterworth(frequencies, 1e6))
    with pytest.raises(MeasureError):
        cutoff_hz([3e4, 2e4, 1e4], [1, 1, 0.1])
    with pytest.raises(MeasureError):
        cutoff_hz([1e4, 2e4], [1, 0.1])


def test_inl_zero_for_a_straight_line_with_offset():
    charges = [0.5, 1, 2, 4, 6, 8]
    assert inl_percent(charges, [0.002 + 0.0084 * q for q in charges]) == pytest.approx(0, abs=1e-9)


def test_inl_known_bow():
    charges = [0.5, 1, 2, 4, 6, 8]
    peaks = [8.4 * q for q in charges]
    peaks[-1] *= 0.97
    # the least-squares line through the six points, worked out by hand
    mean_q, mean_p = sum(charges) / 6, sum(peaks) / 6
    slope = sum((q - mean_q) * (p - mean_p) for q, p in zip(charges, peaks)) / sum((q - mean_q) ** 2 for q in charges)
    line = [mean_p + slope * (q - mean_q) for q in charges]
    expected = 100 * max(abs(p - l) for p, l in zip(peaks, line)) / line[-1]
    assert inl_percent(charges, peaks) == pytest.approx(expected, rel=1e-9)
    assert 1.0 < expected < 2.0


def test_inl_worst_point_found_in_either_order():
    charges = [0.5, 1, 2, 4, 6, 8]
    for big, small in [(0, 5), (5, 0)]:
        peaks = [8.4 * q for q in charges]
        peaks[big] += 0.8
        peaks[small] -= 0.2
        only_small = [8.4 * q for q in charges]
        only_small[small] -= 0.2
        assert inl_percent(charges, peaks) > 2 * inl_percent(charges, only_small)
        assert inl_percent(list(reversed(charges)), list(reversed(peaks))) == pytest.approx(inl_percent(charges, peaks))


def test_inl_rejects_bad_input():
    with pytest.raises(MeasureError):
        inl_percent([1, 2, 3], [1, 2])
    with pytest.raises(MeasureError):
        inl_percent([2, 2, 2], [1, 2, 3])
    with pytest.raises(MeasureError):
        inl_percent([1, 2, 3], [-1, -2, -3])


def test_enc_known_value():
    charge = 1e-15
    peak = 8.4e-3
    assert enc_electrons(134e-6, peak, charge) == pytest.approx(134e-6 / (peak / (charge / ELECTRON)), rel=1e-12)
    assert enc_electrons(134e-6, peak, charge) == pytest.approx(99.56, rel=1e-3)


def test_enc_rejects_zero_or_negative():
    with pytest.raises(MeasureError):
        enc_electrons(134e-6, -8.4e-3, 1e-15)
    with pytest.raises(MeasureError):
        enc_electrons(0, 8.4e-3, 1e-15)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e4  0.99\n 2.0e4  0.98\n")
    assert read_table(good, 2) == [[1e4, 0.99], [2e4, 0.98]]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e4  0.99\n oops\n")
    with pytest.raises(MeasureError):
        read_table(garbled, 2)
    with pytest.raises(MeasureError):
        read_table(good, 3)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError):
        read_table(empty, 2)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.txt", 2)


def test_hit_carries_its_charge():
    words = channel_run.hit(4e-15, 1e-6).split("pwl(")[1].rstrip(")").split()
    points = [(float(t), float(i)) for t, i in zip(words[::2], words[1::2])]
    area = sum((t2 - t1) * (i1 + i2) / 2 for (t1, i1), (t2, i2) in zip(points, points[1:]))
    assert area == pytest.approx(4e-15, rel=1e-9)
    assert points[1][0] == pytest.approx(1e-6)


def test_static_channel_sets_the_code_msb_first(monkeypatch):
    class Fixed:
        vdd = 1.2
    body = channel_run.static_channel(Fixed(), 18, "")
    assert "vcode4 c4_l 0 1.2" in body
    assert "vcode1 c1_l 0 1.2" in body
    assert "vcode3 c3_l 0 0" in body and "vcode0 c0_l 0 0" in body


def test_static_channel_refers_its_levels_to_the_given_rail():
    class Fixed:
        vdd = 1.2
    body = channel_run.static_channel(Fixed(), 1, "", vdd="vdd_pixel", vss="vss_pixel")
    assert "vcode0 c0_l vss_pixel 1.2" in body
    assert "vhold hold_l vss_pixel 0" in body
    assert " vdd_pixel vss_pixel channel" in body


def test_setting_fails_outside_signoff(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        channel_run.Setting()


def butterworth_q(frequencies, corner, quality):
    return [1 / math.sqrt((1 - (f / corner) ** 2) ** 2 + (f / corner / quality) ** 2) for f in frequencies]


def test_peaking_of_a_second_order_low_pass():
    frequencies = decades(1e4, 2e7, 400)
    # a Q of 1 peaks at 1/(Q sqrt(1 - 1/(4 Q^2))), 1.25 dB
    assert peaking_db(butterworth_q(frequencies, 1e6, 1.0)) == pytest.approx(1.2494, abs=2e-3)
    assert peaking_db(butterworth_q(frequencies, 1e6, 1 / math.sqrt(2))) == pytest.approx(0, abs=1e-6)


def test_peaking_rejects_bad_input():
    with pytest.raises(MeasureError):
        peaking_db([1, 0.5])
    with pytest.raises(MeasureError):
        peaking_db([0, 1, 0.5])


def sine(amplitude, step, stop, offset=0.6):
    count = int(round(stop / step))
    return [(k * step, offset + amplitude * math.sin(2 * math.pi * 1e6 * k * step)) for k in range(count + 1)]


def test_disturbance_rms_of_a_sine_against_a_coarse_quiet_trace():
    active = sine(1e-3, 1e-9, 10e-6)
    quiet = [(k * 7e-9, 0.6) for k in range(1428)] + [(10e-6, 0.6)]
    assert disturbance_rms(active, quiet, 1e-6, 9e-6) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-4)


def test_disturbance_rms_weights_by_time_and_ignores_order():
    # a 1 mV step for the last quarter, sampled densely there: the rms is 0.5 mV, not more
    active = [(0.0, 0.0), (3e-6, 0.0)] + [(3e-6 + k * 1e-9, 1e-3) for k in range(1, 1001)]
    quiet = [(0.0, 0.0), (4e-6, 0.0)]
    assert disturbance_rms(active, quiet, 0, 4e-6) == pytest.approx(0.5e-3, rel=1e-3)
    first = sine(1e-3, 1e-9, 4e-6)
    second = sine(2e-4, 1e-9, 4e-6, offset=0.61)
    assert disturbance_rms(first, second, 0, 4e-6) == pytest.approx(disturbance_rms(second, first, 0, 4e-6), rel=1e-12)


def test_disturbance_rms_rejects_short_or_garbled_traces():
    active = sine(1e-3, 1e-9, 5e-6)
    with pytest.raises(MeasureError):
        disturbance_rms(active, active, 1e-6, 9e-6)
    with pytest.raises(MeasureError):
        disturbance_rms(list(reversed(active)), active, 1e-6, 4e-6)
    with pytest.raises(MeasureError):
        disturbance_rms(active, active, 3e-6, 2e-6)


def pulse_train(starts, heights, slope=0.0, step=5e-9, stop=None):
    """CR-RC-like pulses of known heights on a sloped baseline, peaking 0.5 us after each start."""
    stop = stop or starts[-1] + 3e-6
    rows = []
    for k in range(int(stop / step) + 1):
        time = k * step
        value = 0.6 + slope * time
        for start, height in zip(starts, heights):
            if time > start:
                x = (time - start) / 0.5e-6
                value += height * x * math.exp(1 - x)
        rows.append([time, value])
    return rows


def test_local_peaks_of_known_pulses():
    rows = pulse_train([1e-6, 4e-6], [0.040, 0.020], stop=7e-6)
    peaks = local_peaks(rows, [1e-6, 4e-6], 0.2e-6, 2e-6)
    assert peaks[0] == pytest.approx(0.040, rel=1e-3)
    # the first pulse's tail, 1.9 mV just before the second and 0.7 mV at its top, is taken off
    assert 0.0185 < peaks[1] < 0.0190


def test_local_peaks_take_the_baseline_just_before_each_pulse():
    rows = pulse_train([1e-6, 4e-6], [0.040, 0.040], slope=-2e3, stop=7e-6)
    peaks = local_peaks(rows, [1e-6, 4e-6], 0.2e-6, 2e-6)
    # a falling baseline of 2 mV/us takes about 1 mV off each top within its 0.5 us rise
    assert all(0.036 < peak < 0.040 for peak in peaks)
    shifted = local_peaks([[time, value - 0.1] for time, value in rows], [1e-6, 4e-6], 0.2e-6, 2e-6)
    assert shifted == pytest.approx(peaks)


def test_local_peaks_fail_outside_the_waveform_or_on_bad_input():
    rows = pulse_train([1e-6], [0.04], stop=3e-6)
    with pytest.raises(MeasureError):
        local_peaks(rows, [2e-6], 0.2e-6, 2e-6)
    with pytest.raises(MeasureError):
        local_peaks(rows, [0.1e-6], 0.2e-6, 2e-6)
    with pytest.raises(MeasureError):
        local_peaks(list(reversed(rows)), [1e-6], 0.2e-6, 2e-6)
    with pytest.raises(MeasureError):
        local_peaks(rows[:1], [1e-6], 0.2e-6, 2e-6)
    with pytest.raises(MeasureError):
        local_peaks(rows, [1e-6], 0, 2e-6)


def test_worst_error_in_both_orders_and_both_signs():
    assert worst_error_pct([0.0396, 0.0408], 0.040) == pytest.approx(2.0)
    assert worst_error_pct([0.0408, 0.0396], 0.040) == pytest.approx(2.0)
    assert worst_error_pct([0.0380], 0.040) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        worst_error_pct([], 0.040)
    with pytest.raises(MeasureError):
        worst_error_pct([0.04], 0)
