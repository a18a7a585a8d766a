import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
from measure import (MeasureError, cutoff_hz, decay_fit, error_pct, highpass_fit, least_squares,  # noqa: E402
                     peak_time, polynomial_fit, reset_fit, rising_crossing, lagged_lowpass_fit, lagged_lowpass_cutoff_hz,
                     natural_frequency_for_cutoff)


def decades(start, stop, per_decade=20):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_least_squares_solves_an_exact_system():
    assert least_squares([[1, 0], [0, 2], [1, 1]], [3, -4, 1]) == pytest.approx([3, -2])


def test_least_squares_rejects_singular_or_garbled():
    with pytest.raises(MeasureError):
        least_squares([[1, 2], [2, 4], [3, 6]], [1, 2, 3])
    with pytest.raises(MeasureError):
        least_squares([[1, 2], [3]], [1, 2])
    with pytest.raises(MeasureError):
        least_squares([[1, float("nan")], [0, 1]], [1, 2])
    with pytest.raises(MeasureError):
        least_squares([[1, 2, 3]], [1])


def test_polynomial_fit_recovers_an_ota_characteristic():
    # 26 uS with the curvature of one ota unit at code 16
    inputs = [-0.15 + 0.005 * k for k in range(61)]
    currents = [-1.3e-8 + 26.3e-6 * v - 0.9e-6 * v ** 2 - 11e-6 * v ** 3 for v in inputs]
    offset, gm, gm2, gm3 = polynomial_fit(inputs, currents, 3)
    assert offset == pytest.approx(-1.3e-8, rel=1e-6)
    assert gm == pytest.approx(26.3e-6, rel=1e-9)
    assert gm2 == pytest.approx(-0.9e-6, rel=1e-6)
    assert gm3 == pytest.approx(-11e-6, rel=1e-6)


def test_polynomial_fit_rejects_too_few_points():
    with pytest.raises(MeasureError):
        polynomial_fit([0, 1, 2], [0, 1, 4], 3)
    with pytest.raises(MeasureError):
        polynomial_fit([0, 1, 2, 3], [0, 1, 4], 2)
    with pytest.raises(MeasureError):
        polynomial_fit([1, 1, 1, 1], [0, 1, 4, 9], 2)


def test_decay_fit_of_a_slow_reset():
    rows = [(k * 1e-8, 0.0752 * math.exp(-k * 1e-8 / 111e-6)) for k in range(200)]
    amplitude, tau = decay_fit(rows, 0.15e-6, 1.5e-6)
    assert amplitude == pytest.approx(0.0752, rel=1e-9)
    assert tau == pytest.approx(111e-6, rel=1e-9)


def test_decay_fit_ignores_points_outside_its_window():
    rows = [(0.0, 0.0), (5e-9, 0.03)] + [(k * 1e-8, 0.05 * math.exp(-k * 1e-8 / 20e-6)) for k in range(10, 200)]
    assert decay_fit(rows, 0.15e-6, 1.5e-6) == pytest.approx((0.05, 20e-6), rel=1e-9)


def test_decay_fit_rejects_growth_negative_values_and_empty_windows():
    growing = [(k * 1e-8, 0.05 * math.exp(k * 1e-8 / 20e-6)) for k in range(200)]
    with pytest.raises(MeasureError):
        decay_fit(growing, 0.15e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        decay_fit([(k * 1e-8, -0.01) for k in range(200)], 0.15e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        decay_fit([(k * 1e-8, 0.01) for k in range(10)], 0.15e-6, 1.5e-6)


def test_rising_crossing_interpolates_the_first_rise():
    rows = [(0, 0), (1e-9, 0.2), (2e-9, 0.6), (3e-9, 0.4), (4e-9, 0.8)]
    assert rising_crossing(rows, 0.4) == pytest.approx(1.5e-9)
    assert rising_crossing(rows, 0.7) == pytest.approx(3.75e-9)


def test_rising_crossing_fails_without_a_crossing_or_with_time_going_back():
    with pytest.raises(MeasureError):
        rising_crossing([(0, 0), (1e-9, 0.2)], 0.5)
    with pytest.raises(MeasureError):
        rising_crossing([(0, 0), (2e-9, 0.2), (1e-9, 0.6)], 0.5)


def highpass(frequencies, gain, tau):
    return [gain * s * tau / (1 + s * tau) for s in (2j * math.pi * f for f in frequencies)]


def lowpass(frequencies, gain, omega0, quality):
    return [gain / (1 + s / (omega0 * quality) + (s / omega0) ** 2) for s in (2j * math.pi * f for f in frequencies)]


def test_highpass_fit_known_section():
    frequencies = decades(1e4, 2e6)
    gain, tau = highpass_fit(frequencies, highpass(frequencies, 0.995, 337e-9))
    assert gain == pytest.approx(0.995, rel=1e-9)
    assert tau == pytest.approx(337e-9, rel=1e-9)


def test_highpass_fit_rejects_a_lowpass_and_garbled_input():
    frequencies = decades(1e4, 2e6)
    with pytest.raises(MeasureError):
        highpass_fit(frequencies, [-h for h in highpass(frequencies, 1, 337e-9)])
    with pytest.raises(MeasureError):
        highpass_fit(frequencies[:3], highpass(frequencies[:3], 1, 337e-9))
    with pytest.raises(MeasureError):
        highpass_fit(frequencies, highpass(frequencies, 1, 337e-9)[:-1])
    with pytest.raises(MeasureError):
        highpass_fit(frequencies, [0j] * len(frequencies))


def test_predicted_code_follows_the_search():
    gm = [20e-6 * 1.027 ** code for code in range(32)]
    # the highest code whose integrated ratio stays under the target
    target = 30e-6 * 2e5
    expected = max(code for code in range(32) if gm[code] * 2e5 < target)
    assert model.predicted_code(gm, 2e5, target) == expected
    assert model.predicted_code(gm, 2e5, 1.0) == 0
    assert model.predicted_code(gm, 2e5, 100.0) == 31


def test_capacitor_units_of_the_shaper():
    units = model.capacitor_units("spice/shaper.sp")
    assert units[("csa_out", "hp")] == 28
    assert units[("lp1", "vss")] == 20
    assert units[("out", "vss")] == 10


def test_lowpass_cutoff_of_known_sections():
    omega0 = 2 * math.pi * 1e6
    assert lagged_lowpass_cutoff_hz(omega0, 1 / math.sqrt(2), 0) == pytest.approx(1e6, rel=1e-9)
    # critically damped: two poles at w0, -3 dB where 1 + u = sqrt(2)
    assert lagged_lowpass_cutoff_hz(omega0, 0.5, 0) == pytest.approx(1e6 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)
    assert lagged_lowpass_cutoff_hz(omega0, 0.79, 0) > 1.05e6


def test_lowpass_cutoff_matches_the_response():
    frequencies = decades(1e4, 2e7, 400)
    omega0, quality = 2 * math.pi * 0.85e6, 0.79
    for lag in (0, 33e-9):
        magnitudes = [abs(h) for h in lagged(frequencies, 1, omega0, quality, lag)]
        assert lagged_lowpass_cutoff_hz(omega0, quality, lag) == pytest.approx(cutoff_hz(frequencies, magnitudes), rel=1e-3)


def test_lowpass_cutoff_rejects_bad_sections():
    with pytest.raises(MeasureError):
        lagged_lowpass_cutoff_hz(-1e6, 0.7, 0)
    with pytest.raises(MeasureError):
        lagged_lowpass_cutoff_hz(1e6, 0, 0)


def test_section_units_of_the_shaper():
    assert model.section_units("spice/shaper.sp") == 2
    assert model.section_units("spice/shaper.sp", "xota9_") == 0


def shaped_pulse(times, peaking):
    # CR-RC: t/tp exp(1 - t/tp) peaks at tp
    return [(t, t / peaking * math.exp(1 - t / peaking)) for t in times]


def test_peak_time_of_a_known_pulse_on_uneven_steps():
    times = [k * 2e-9 for k in range(150)] + [300e-9 + k * 3.7e-9 for k in range(1, 200)]
    assert peak_time(shaped_pulse(times, 439.6e-9)) == pytest.approx(439.6e-9, rel=1e-4)
    assert peak_time(shaped_pulse(times, 219.8e-9)) == pytest.approx(219.8e-9, rel=1e-4)


def test_peak_time_of_a_negative_pulse_is_not_its_trough():
    rows = [(t, -value) for t, value in shaped_pulse([k * 2e-9 for k in range(1000)], 440e-9)]
    with pytest.raises(MeasureError):
        peak_time(rows[1:])


def test_peak_time_rejects_garbled_waveforms():
    pulse = shaped_pulse([k * 2e-9 for k in range(500)], 440e-9)
    with pytest.raises(MeasureError):
        peak_time(pulse[:2])
    with pytest.raises(MeasureError):
        peak_time(pulse[:200])
    with pytest.raises(MeasureError):
        peak_time(pulse[::-1])
    with pytest.raises(MeasureError):
        peak_time(pulse[:100] + [(pulse[100][0], float("nan"))] + pulse[101:])
    with pytest.raises(MeasureError):
        peak_time([(0, 0), (1, 1), (2, 1), (3, 0)][1:3] + [(4, 0)])


def test_error_pct_in_both_orders():
    assert error_pct(38.25, 38.143) == pytest.approx(0.28053, rel=1e-4)
    assert error_pct(38.143, 38.25) == pytest.approx(0.27974, rel=1e-4)
    assert error_pct(0.5, 1.0) == pytest.approx(50)
    assert error_pct(2.0, 1.0) == pytest.approx(100)


def test_error_pct_needs_a_positive_reference():
    for value, reference in [(1, 0), (1, -1), (float("nan"), 1), (1, float("inf"))]:
        with pytest.raises(MeasureError):
            error_pct(value, reference)


def test_input_offset_of_a_shifted_characteristic():
    # i(v) = f(v + 2.1 mV) for the ota unit at code 16
    def current(v):
        return 26.3e-6 * v - 0.9e-6 * v ** 2 - 11e-6 * v ** 3

    inputs = [-0.15 + 0.005 * k for k in range(61)]
    fit = polynomial_fit(inputs, [current(v + 2.1e-3) for v in inputs], 3)
    assert model.input_offset(fit) == pytest.approx(2.1e-3, rel=1e-6)
    fit = polynomial_fit(inputs, [current(v - 2.1e-3) for v in inputs], 3)
    assert model.input_offset(fit) == pytest.approx(-2.1e-3, rel=1e-6)


def test_input_offset_needs_a_transconductance():
    with pytest.raises(MeasureError):
        model.input_offset([1e-9, 0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        model.input_offset([1e-9, -26e-6, 0.0, 0.0])


def test_replica_drive_keeps_the_step_and_chops_the_offset():
    linear = (26e-6, 0.0, 0.0)
    assert model.replica_drive(linear, 0.04, 0.0) == pytest.approx(26e-6 * 0.04, rel=1e-12)
    assert model.replica_drive(linear, 0.04, 5e-3) == pytest.approx(26e-6 * 0.04, rel=1e-12)
    # the even-order term turns the offset into a gain error of 2 gm2 V_os / gm
    curved = (26e-6, -0.9e-6, 0.0)
    assert model.replica_drive(curved, 0.04, 5e-3) == pytest.approx(26e-6 * 0.04 * (1 - 2 * 0.9 * 5e-3 / 26),
                                                                     rel=1e-12)
    assert model.replica_drive(curved, -0.04, 0.0) == pytest.approx(-26e-6 * 0.04, rel=1e-12)


def test_replica_codes_stay_in_range():
    assert model.replica_codes(16) == [12, 16, 20]
    assert model.replica_codes(2) == [0, 4, 8]
    assert model.replica_codes(30) == [23, 27, 31]


def test_replica_gain_law_from_three_trials():
    gains = [0.875 - 0.004 * (code - 23) for code in (19, 23, 27)]
    assert model.replica_gain_law([19, 23, 27], gains, 23) == pytest.approx((0.875, -0.004), rel=1e-9)
    assert model.replica_gain_law([27, 19, 23], gains[2:] + gains[:2], 23) == pytest.approx((0.875, -0.004),
                                                                                          rel=1e-9)
    assert model.replica_gain_law([19, 23, 27], gains, 19) == pytest.approx((0.891, -0.004), rel=1e-9)


def test_replica_gain_law_needs_three_codes_and_positive_gains():
    with pytest.raises(MeasureError):
        model.replica_gain_law([16, 16, 20], [0.88, 0.88, 0.87], 16)
    with pytest.raises(MeasureError):
        model.replica_gain_law([12, 16, 20], [0.88, 0.87], 16)
    with pytest.raises(MeasureError):
        model.replica_gain_law([12, 16, 20], [0.88, -0.87, 0.86], 16)


def reset_trace(amplitude, current, slope, gain=2e13, stop=6e-6, step=10e-9):
    rate = gain * current / abs(slope)
    return [(k * step, -slope * math.log(1 - (1 - math.exp(-amplitude / slope)) * math.exp(-rate * k * step)))
            for k in range(round(stop / step) + 1)]


@pytest.mark.parametrize("slope", [0.04, -0.05, 0.5])
def test_reset_fit_recovers_the_law(slope):
    amplitude, decay, fitted = reset_fit(reset_trace(0.08, 0.15e-9, slope), 0.15e-6, 6e-6)
    assert amplitude == pytest.approx(0.08, rel=1e-6)
    assert fitted == pytest.approx(slope, rel=1e-4)
    assert decay == pytest.approx(abs(slope) / (2e13 * 0.15e-9), rel=1e-4)


def test_reset_fit_of_a_plain_exponential():
    rows = [(k * 10e-9, 0.08 * math.exp(-k * 10e-9 / 14e-6)) for k in range(601)]
    amplitude, decay, slope = reset_fit(rows, 0.15e-6, 6e-6)
    assert slope is None
    assert amplitude == pytest.approx(0.08, rel=1e-9)
    assert decay == pytest.approx(14e-6, rel=1e-9)


def test_reset_fit_rejects_growth_and_garbled_input():
    with pytest.raises(MeasureError):
        reset_fit([(k * 1e-7, 0.01 * (1 + k)) for k in range(20)], 0, 2e-6)
    with pytest.raises(MeasureError):
        reset_fit([(0.0, 0.1), (1e-7, -0.1), (2e-7, 0.05)], 0, 1e-6)
    with pytest.raises(MeasureError):
        reset_fit(reset_trace(0.08, 0.15e-9, 0.04), 7e-6, 8e-6)


def test_reset_law_takes_the_follower_where_the_fall_is_slow():
    # 0.15 nA, 40 mV, 336 copies on 2.5 uA: a unit saturates at 7.4 nA, far below exp(8) I0 at 0.32 V
    gain, current, slope = 2e13, 0.15e-9, 0.04
    amplifier = {"csa_gain": gain, "csa_decay": slope / (gain * current), "reset_slope": slope,
                 "csa_ceiling": 0.5, "fall_rate": gain * (2.5e-6 / 337 - current)}
    fitted_current, fitted_slope, follower = model.reset_law(amplifier, 336)
    assert fitted_current == pytest.approx(current, rel=1e-9)
    assert fitted_slope == slope
    assert follower == pytest.approx(2.5e-6, rel=1e-9)
    # a fall as fast as the exponential allows, or none at all, leaves the follower unlimited
    for rate in (gain * current * math.expm1(0.325 / slope), None):
        assert model.reset_law(dict(amplifier, fall_rate=rate), 336)[2] == 0.0
    # a linear reset gets the large slope and the same decay
    linear = model.reset_law(dict(amplifier, reset_slope=None), 0)
    assert linear[1] == model.RESET_SLOPE_LINEAR
    assert linear[1] / (gain * linear[0]) == pytest.approx(amplifier["csa_decay"], rel=1e-9)


def test_fall_rate_through_the_band():
    ceiling = 0.5
    rows = [(k * 1e-8, min(ceiling, 0.9 - 0.1e6 * k * 1e-8)) for k in range(1000)]
    assert model.fall_rate(rows, ceiling) == pytest.approx(0.1e6, rel=1e-9)
    # one that stays at the ceiling has no rate
    assert model.fall_rate([(k * 1e-8, ceiling) for k in range(100)], ceiling) is None


def test_pole_zero_copies_of_a_schematic(tmp_path, monkeypatch):
    lines = ["xpreset in vg cz vdd sg13_lv_pmos w=0.5u l=4u ng=1",
             "xnstanding in nsink vss vss sg13_lv_nmos w=0.5u l=4u ng=1"]
    lines += [f"xpcopy{k} pz vg cz vdd sg13_lv_pmos w=0.5u l=4u ng=1" for k in range(1, 337)]
    (tmp_path / "csa.sp").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    assert model.pole_zero_copies("csa.sp") == pytest.approx(336)
    (tmp_path / "old.sp").write_text("xnreset csa_out rgate in vss sg13_lv_nmos w=1u l=3u ng=1\n")
    assert model.pole_zero_copies("old.sp") == 0
    (tmp_path / "broken.sp").write_text("\n".join(lines[2:]) + "\n")
    with pytest.raises(MeasureError):
        model.pole_zero_copies("broken.sp")
    # one device of 336 fingers counts by its width
    (tmp_path / "fingers.sp").write_text(lines[0] + "\nxpcopy pz vg cz vdd sg13_lv_pmos w=168u l=4u ng=336\n")
    assert model.pole_zero_copies("fingers.sp") == pytest.approx(336)
    # a copy that reaches pz through a pass switch still counts
    (tmp_path / "switched.sp").write_text(lines[0] + "\nxpcopy copy_out vg cz vdd sg13_lv_pmos w=168u l=4u ng=336\n"
                                          "xpfollow vss csa_out cz cz sg13_lv_pmos w=20u l=2u ng=4\n")
    assert model.pole_zero_copies("switched.sp") == pytest.approx(336)
    (tmp_path / "longer.sp").write_text(lines[0] + "\nxpcopy pz vg cz vdd sg13_lv_pmos w=168u l=8u ng=336\n")
    with pytest.raises(MeasureError):
        model.pole_zero_copies("longer.sp")


def test_servo_law_finds_a_servo_only_where_the_reset_cannot_hold_the_leakage():
    current, slope, decay = 0.15e-9, 0.04, 13e-6
    offset, rate = model.servo_law((0.026, -0.028), current, slope, decay)
    assert offset == pytest.approx(0.027)
    conductance = current * math.exp(0.027 / slope) / slope
    assert rate == pytest.approx(conductance / (model.SERVO_SPREAD * decay) / (model.LEAKAGE / model.SERVO_SLOPE))
    # the reset alone stands 137 mV up, and a saturating reset has no servo to find
    assert model.servo_law((0.137, -0.6), current, slope, decay) == (0.0, 0.0)
    assert model.servo_law((0.01, -0.01), current, -slope, decay) == (0.0, 0.0)


def test_highpass_zero_fit_takes_the_conductance_apart():
    from measure import highpass_zero_fit
    frequencies = decades(1e4, 2e6)
    tau = 337e-9
    for floor in (0.08, 0.0):
        responses = [(floor + 0.99j * 2 * math.pi * f * tau) / (1 + 2j * math.pi * f * tau) for f in frequencies]
        fitted_floor, coupling, fitted_tau = highpass_zero_fit(frequencies, responses)
        assert fitted_floor == pytest.approx(floor, abs=1e-9)
        assert coupling == pytest.approx(0.99, rel=1e-9)
        assert fitted_tau == pytest.approx(tau, rel=1e-9)


def test_highpass_zero_fit_rejects_a_lowpass_and_garbled_input():
    from measure import highpass_zero_fit
    frequencies = decades(1e4, 2e6)
    lowpass = [1 / (1 + 2j * math.pi * f * 337e-9) for f in frequencies]
    with pytest.raises(MeasureError):
        highpass_zero_fit(frequencies, lowpass)
    with pytest.raises(MeasureError):
        highpass_zero_fit(frequencies[:3], lowpass[:3])
    with pytest.raises(MeasureError):
        highpass_zero_fit(frequencies, lowpass[:-1])


def test_delivered_gain_undoes_the_rise_and_the_coupling():
    # hp = k V tau/(tau - rise) exp(-t/tau) after a first-order rise of csa_out
    amplifier = {"high_pass_step": 0.985 * 0.076 * 340 / (340 - 13.6), "high_pass_decay": 340e-9,
                 "csa_rise": 13.6e-9}
    assert model.delivered_gain(amplifier, 0.985) == pytest.approx(0.076 / 4e-15, rel=1e-9)
    with pytest.raises(MeasureError):
        model.delivered_gain(dict(amplifier, high_pass_decay=10e-9), 0.985)
    with pytest.raises(MeasureError):
        model.delivered_gain(amplifier, 0.0)


def lagged(frequencies, gain, omega0, quality, lag):
    return [value / (1 + 2j * math.pi * f * lag) for f, value in zip(frequencies, lowpass(frequencies, gain, omega0, quality))]


@pytest.mark.parametrize("quality, lag", [(0.79, 33e-9), (0.6, 10e-9), (1 / math.sqrt(2), 80e-9)])
def test_lagged_lowpass_fit_known_section(quality, lag):
    frequencies = decades(1e4, 2e6)
    omega0 = 2 * math.pi * 0.98e6
    gain, natural, found, found_lag = lagged_lowpass_fit(frequencies, lagged(frequencies, 0.998, omega0, quality, lag))
    assert gain == pytest.approx(0.998, rel=1e-6)
    assert natural == pytest.approx(omega0, rel=1e-6)
    assert found == pytest.approx(quality, rel=1e-6)
    assert found_lag == pytest.approx(lag, rel=1e-5)


def test_lagged_lowpass_fit_rejects_a_highpass_and_garbled_input():
    frequencies = decades(1e4, 2e6)
    with pytest.raises(MeasureError):
        lagged_lowpass_fit(frequencies, highpass(frequencies, 1, 337e-9))
    with pytest.raises(MeasureError):
        lagged_lowpass_fit(frequencies[:3], lagged(frequencies[:3], 1, 6e6, 0.7, 30e-9))
    with pytest.raises(MeasureError):
        lagged_lowpass_fit(frequencies, [float("nan")] * len(frequencies))


def test_lagged_cutoff_of_a_lag_alone_and_behind_a_section():
    # a section far above the lag leaves the lag's own corner, 1/(2 pi lag)
    assert lagged_lowpass_cutoff_hz(2 * math.pi * 1e9, 0.5, 1e-6) == pytest.approx(1 / (2 * math.pi * 1e-6), rel=1e-3)
    behind = lagged_lowpass_cutoff_hz(2 * math.pi * 1e6, 1 / math.sqrt(2), 33e-9)
    assert 0.95e6 < behind < 0.99e6
    with pytest.raises(MeasureError):
        lagged_lowpass_cutoff_hz(2 * math.pi * 1e6, 0.7, -1e-9)


def test_natural_frequency_for_cutoff_inverts_the_cutoff():
    for quality, lag in ((0.79, 33e-9), (0.5, 0), (1.2, 10e-9)):
        omega0 = natural_frequency_for_cutoff(1.06e6, quality, lag)
        assert lagged_lowpass_cutoff_hz(omega0, quality, lag) == pytest.approx(1.06e6, rel=1e-9)
    assert natural_frequency_for_cutoff(1.06e6, 0.79, 33e-9) > natural_frequency_for_cutoff(1.06e6, 0.79, 0)
    with pytest.raises(MeasureError):
        natural_frequency_for_cutoff(0, 0.79, 33e-9)
