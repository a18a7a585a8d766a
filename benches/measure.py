"""Figures computed from simulation results: code, cutoff, INL and ENC."""

import math
import re

ELECTRON = 1.602176634e-19

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class MeasureError(Exception):
    pass


def figures(text):
    """Every `name = number` line of an ngspice log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def require(found, *names):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return [found[name] for name in names]


def code_from_levels(levels, vdd):
    """The code held on five logic nets, MSB first; a level near mid-rail is an error."""
    if len(levels) != 5:
        raise MeasureError(f"expected 5 code levels, got {len(levels)}")
    code = 0
    for level in levels:
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"code level {level:.3f} V is undecided at vdd = {vdd} V")
        code = 2 * code + (level >= 0.7 * vdd)
    return code


def cutoff_hz(frequencies, magnitudes):
    """-3 dB frequency of a low-pass response, against its value at the lowest frequency."""
    if len(frequencies) != len(magnitudes) or len(frequencies) < 3:
        raise MeasureError("cutoff needs matching frequency and magnitude lists of 3 or more points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    reference = magnitudes[0]
    if not reference > 0:
        raise MeasureError("no pass-band gain")
    target = reference / math.sqrt(2)
    for (f1, m1), (f2, m2) in zip(zip(frequencies, magnitudes), zip(frequencies[1:], magnitudes[1:])):
        if m1 >= target > m2:
            share = (math.log(m1) - math.log(target)) / (math.log(m1) - math.log(m2))
            return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
    raise MeasureError("the response never falls 3 dB below its low-frequency value")


def inl_percent(charges, peaks):
    """Largest distance of the peaks from their least-squares line, in % of the line at full scale."""
    if len(charges) != len(peaks) or len(charges) < 3:
        raise MeasureError("INL needs matching charge and peak lists of 3 or more points")
    count = len(charges)
    mean_q = sum(charges) / count
    mean_p = sum(peaks) / count
    spread = sum((q - mean_q) ** 2 for q in charges)
    if spread == 0:
        raise MeasureError("INL needs different charges")
    slope = sum((q - mean_q) * (p - mean_p) for q, p in zip(charges, peaks)) / spread
    offset = mean_p - slope * mean_q
    full_scale = offset + slope * max(charges)
    if not full_scale > 0:
        raise MeasureError("the fitted full scale is not positive")
    return 100 * max(abs(p - (offset + slope * q)) for q, p in zip(charges, peaks)) / full_scale


def enc_electrons(noise_rms, peak, charge):
    """Equivalent noise charge: output rms noise over the peak gain per electron."""
    if not (noise_rms > 0 and peak > 0 and charge > 0):
        raise MeasureError("ENC needs positive noise, peak and charge")
    return noise_rms / (peak / (charge / ELECTRON))


def read_table(path, columns):
    """Rows of numbers from an ngspice wrdata file; each row must carry `columns` numbers."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"unparsed line in {path}: {line!r}") from error
        if len(values) != columns:
            raise MeasureError(f"{path}: expected {columns} columns, got {len(values)}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows


def peaking_db(magnitudes):
    """Largest gain of a low-pass response above its value at the lowest frequency, in dB."""
    if len(magnitudes) < 3 or not magnitudes[0] > 0:
        raise MeasureError("peaking needs 3 or more points and a pass-band gain")
    return 20 * math.log10(max(magnitudes) / magnitudes[0])


def disturbance_rms(active, quiet, start, stop):
    """rms of the difference of two (time, value) waveforms over [start, stop].

    The quiet waveform is interpolated onto the active one's time points, and the rms is
    weighted by time, since the simulator's steps are uneven.
    """
    for rows in (active, quiet):
        if len(rows) < 2 or rows[0][0] > start or rows[-1][0] < stop:
            raise MeasureError(f"a waveform does not cover {start:g} to {stop:g} s")
        if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
            raise MeasureError("waveform times must not fall")
    if not stop > start:
        raise MeasureError("the window must have a positive length")

    def quiet_at(time, index):
        while quiet[index[0] + 1][0] < time:
            index[0] += 1
        (t1, v1), (t2, v2) = quiet[index[0]], quiet[index[0] + 1]
        return v1 if t2 == t1 else v1 + (v2 - v1) * (time - t1) / (t2 - t1)

    points = [(time, value) for time, value in active if start <= time <= stop]
    if len(points) < 2:
        raise MeasureError("fewer than two points in the window")
    index = [0]
    differences = [(time, value - quiet_at(time, index)) for time, value in points]
    energy = sum((t2 - t1) * (d1 * d1 + d2 * d2) / 2 for (t1, d1), (t2, d2) in zip(differences, differences[1:]))
    return math.sqrt(energy / (differences[-1][0] - differences[0][0]))
