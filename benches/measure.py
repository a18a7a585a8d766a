"""Figures computed from simulation results: code, cutoff, INL and ENC."""

import cmath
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



def least_squares(rows, targets):
    """Coefficients x that minimise |A x - b|, A given as rows, from the normal equations."""
    if not rows or len(rows) != len(targets) or len({len(row) for row in rows}) != 1 or len(rows) < len(rows[0]):
        raise MeasureError("a fit needs as many rows of equal length as targets, and no fewer than unknowns")
    if not all(math.isfinite(value) for row in rows for value in row) or not all(math.isfinite(value) for value in targets):
        raise MeasureError("a fit needs finite values")
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    scale = max(abs(matrix[i][i]) for i in range(size))
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(matrix[row][pivot]))
        if not abs(matrix[best][pivot]) > 1e-13 * scale:
            raise MeasureError("the fit is singular: the data do not determine every coefficient")
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        vector[pivot], vector[best] = vector[best], vector[pivot]
        for row in range(pivot + 1, size):
            share = matrix[row][pivot] / matrix[pivot][pivot]
            for column in range(pivot, size):
                matrix[row][column] -= share * matrix[pivot][column]
            vector[row] -= share * vector[pivot]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][column] * solution[column] for column in range(row + 1, size))
        solution[row] = (vector[row] - known) / matrix[row][row]
    return solution


def polynomial_fit(xs, ys, degree):
    """Least-squares polynomial coefficients, constant term first."""
    if len(xs) != len(ys) or len(xs) <= degree or degree < 0:
        raise MeasureError(f"a degree-{degree} fit needs matching lists of more than {degree} points")
    return least_squares([[x ** power for power in range(degree + 1)] for x in xs], list(ys))

def decay_fit(rows, start, stop):
    """Amplitude at time 0 and time constant of an exponential decay, fitted to (time, value) rows
    in [start, stop] as a straight line through the logarithm."""
    points = [(time, value) for time, value in rows if start <= time <= stop]
    if len(points) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g} s")
    if any(not value > 0 for _, value in points):
        raise MeasureError("a decay fit needs positive values")
    # times in units of the window's end, so that the normal equations stay well conditioned
    unit = max(abs(time) for time, _ in points) or 1.0
    intercept, slope = polynomial_fit([time / unit for time, _ in points], [math.log(value) for _, value in points], 1)
    if not slope < 0:
        raise MeasureError("the waveform does not decay")
    return math.exp(intercept), -unit / slope


def reset_fit(rows, start, stop, slopes=(0.01, 10.0)):
    """Decay of a weak-inversion reset, dv/dt = -k sgn(s) (exp(v/s) - 1), fitted to (time, value) rows
    in [start, stop]. Along it 1 - exp(-v/s) falls as exp(-t/tau), so for each trial slope s a
    straight line through its logarithm gives tau, and the slope whose decay fits v best is kept.
    A negative s is a reset that saturates forward. Returns the amplitude at time 0, tau and s, with
    s None where a plain exponential fits best, that is where |s| would pass the largest trial."""
    points = [(time, value) for time, value in rows if start <= time <= stop]
    if len(points) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g} s")
    if any(not value > 0 for _, value in points):
        raise MeasureError("a reset fit needs positive values")
    unit = max(abs(time) for time, _ in points) or 1.0
    low, high = slopes
    if not 0 < low < high:
        raise MeasureError("the trial slopes need 0 < low < high")

    def trial(slope):
        if slope is None:
            logs = [math.log(value) for _, value in points]
        else:
            logs = [math.log(abs(-math.expm1(-value / slope))) for _, value in points]
        intercept, rate = polynomial_fit([time / unit for time, _ in points], logs, 1)
        rate /= unit
        if not rate < 0:
            return math.inf, None
        if slope is None:
            model = [math.exp(intercept + rate * time) for time, _ in points]
        else:
            start_term = math.copysign(math.exp(intercept), slope)
            if not start_term < 1:
                return math.inf, None
            model = []
            for time, _ in points:
                inside = 1 - start_term * math.exp(rate * time)
                if not inside > 0:
                    return math.inf, None
                model.append(-slope * math.log(inside))
        error = sum((value - fitted) ** 2 for (_, value), fitted in zip(points, model))
        if slope is None:
            amplitude = math.exp(intercept)
        else:
            amplitude = -slope * math.log(1 - start_term)
        return error, (amplitude, -1 / rate, slope)

    steps = 60
    grid = [low * (high / low) ** (k / steps) for k in range(steps + 1)]
    best_error, best = trial(None)
    for slope in grid + [-value for value in grid]:
        error, result = trial(slope)
        if error < best_error:
            best_error, best = error, result
    if best is None:
        raise MeasureError("the waveform does not decay")
    if best[2] is None:
        return best

    # golden-section refinement of log|s| between the neighbours of the best trial
    sign = 1 if best[2] > 0 else -1
    ratio = (high / low) ** (1 / steps)
    left, right = math.log(abs(best[2]) / ratio), math.log(min(abs(best[2]) * ratio, high))
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        inner_left = right - golden * (right - left)
        inner_right = left + golden * (right - left)
        if trial(sign * math.exp(inner_left))[0] < trial(sign * math.exp(inner_right))[0]:
            right = inner_right
        else:
            left = inner_left
    error, result = trial(sign * math.exp((left + right) / 2))
    return result if error <= best_error else best


def rising_crossing(rows, level):
    """First time at which a (time, value) waveform rises through level, interpolated."""
    for (t1, v1), (t2, v2) in zip(rows, rows[1:]):
        if t2 < t1:
            raise MeasureError("waveform times must not fall")
        if v1 < level <= v2:
            return t1 + (t2 - t1) * (level - v1) / (v2 - v1)
    raise MeasureError(f"the waveform never rises through {level:g}")





def _rational_fit(frequencies, responses, columns, denominator, name, passes=6):
    """Linear fit of a rational response H = N/D with D(0) = 1, written as N - (D - 1) H = H.

    s is taken in units of the highest frequency's radian frequency, so the columns stay of one
    order. Each pass weights the equations by 1/|D| of the pass before (Sanathanan and Koerner),
    which brings the result close to a least-squares fit of H itself.
    """
    if len(frequencies) != len(responses) or len(frequencies) < 4:
        raise MeasureError(f"a {name} fit needs matching lists of 4 or more points")
    if any(not f > 0 for f in frequencies) or any(not math.isfinite(abs(h)) or h == 0 for h in responses):
        raise MeasureError(f"a {name} fit needs positive frequencies and finite, non-zero responses")
    reference = 2 * math.pi * max(frequencies)
    points = [(2j * math.pi * f / reference, h) for f, h in zip(frequencies, responses)]
    weights = [1.0] * len(points)
    for _ in range(passes):
        rows, targets = [], []
        for (s, h), weight in zip(points, weights):
            terms = [weight * term for term in columns(s, h)]
            rows += [[term.real for term in terms], [term.imag for term in terms]]
            targets += [(weight * h).real, (weight * h).imag]
        solution = least_squares(rows, targets)
        weights = [1 / abs(denominator(solution, s)) for s, _ in points]
    return solution, reference


def highpass_fit(frequencies, responses):
    """Pass-band gain k and time constant tau of a first-order high-pass k s tau / (1 + s tau),
    fitted to its complex response."""
    (gain_tau, tau), reference = _rational_fit(frequencies, responses, lambda s, h: [s, -s * h],
                                               lambda x, s: 1 + x[1] * s, "high-pass")
    if not (tau > 0 and gain_tau > 0):
        raise MeasureError("the response is not a first-order high-pass")
    return gain_tau / tau, tau / reference


def highpass_zero_fit(frequencies, responses):
    """A first-order high-pass with a conductance beside its coupling capacitor,
    (g + k s tau) / (1 + s tau): its DC gain g, pass-band gain k and time constant tau."""
    (floor, gain_tau, tau), reference = _rational_fit(frequencies, responses, lambda s, h: [1, s, -s * h],
                                                      lambda x, s: 1 + x[2] * s, "high-pass")
    if not (tau > 0 and gain_tau > 0 and abs(floor) < gain_tau / tau):
        raise MeasureError("the response is not a first-order high-pass")
    return floor, gain_tau / tau, tau / reference


def lagged_lowpass_fit(frequencies, responses):
    """Gain, natural frequency (rad/s), quality factor and lag (s) of a second-order low-pass behind a
    first-order one, g / ((1 + s/(w0 Q) + s^2/w0^2)(1 + s lag)), fitted to its complex response.

    The lag is the denominator's real root; where all three roots are real it is the fastest."""
    (gain, first, second, third), reference = _rational_fit(
        frequencies, responses, lambda s, h: [1, -s * h, -s * s * h, -s ** 3 * h],
        lambda x, s: 1 + x[1] * s + x[2] * s * s + x[3] * s ** 3, "low-pass")
    if not (gain > 0 and first > 0 and second > 0 and third > 0):
        raise MeasureError("the response is not a third-order low-pass")

    def cubic(x):
        return 1 + x * (first + x * (second + x * third))

    # every root lies within the Cauchy bound, and the cubic is negative below its most negative root
    low = -(1 + max(first, second, 1) / third)
    high = 0.0
    roots = []
    steps = 4000
    for k in range(steps):
        a = low + (high - low) * k / steps
        b = low + (high - low) * (k + 1) / steps
        if cubic(a) * cubic(b) <= 0:
            for _ in range(200):
                middle = (a + b) / 2
                if cubic(a) * cubic(middle) <= 0:
                    b = middle
                else:
                    a = middle
            roots.append((a + b) / 2)
    if not roots:
        raise MeasureError("the fitted low-pass has no real pole")
    lag = -1 / min(roots)
    quadratic_second = third / lag
    quadratic_first = first - lag
    if not (quadratic_first > 0 and quadratic_second > 0):
        raise MeasureError("the fitted low-pass has no second-order section beside its lag")
    return (gain, reference / math.sqrt(quadratic_second), math.sqrt(quadratic_second) / quadratic_first,
            lag / reference)


def lagged_lowpass_cutoff_hz(omega0, quality, lag):
    """-3 dB frequency of a second-order low-pass (omega0 in rad/s, quality Q) behind a lag (s)."""
    if not (omega0 > 0 and quality > 0 and lag >= 0):
        raise MeasureError("a lagged low-pass needs a positive natural frequency and quality factor and no negative lag")

    def power(omega):
        u = (omega / omega0) ** 2
        return 1 / (((1 - u) ** 2 + u / quality ** 2) * (1 + (omega * lag) ** 2))

    # above its peak the gain falls monotonically, and the peak itself lies above -3 dB
    low, high = 0.0, omega0
    while power(high) >= 0.5:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if power(middle) >= 0.5:
            low = middle
        else:
            high = middle
    return (low + high) / 2 / (2 * math.pi)


def natural_frequency_for_cutoff(cutoff, quality, lag):
    """Natural frequency (rad/s) at which a second-order low-pass behind a lag has the given cutoff (Hz)."""
    if not cutoff > 0:
        raise MeasureError("a cutoff must be positive")
    low, high = 2 * math.pi * cutoff / 16, 2 * math.pi * cutoff * 16
    if not lagged_lowpass_cutoff_hz(low, quality, lag) < cutoff < lagged_lowpass_cutoff_hz(high, quality, lag):
        raise MeasureError("no natural frequency gives that cutoff behind that lag")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if lagged_lowpass_cutoff_hz(middle, quality, lag) < cutoff:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def peak_time(rows):
    """Time of the largest value of a (time, value) waveform, at the vertex of the parabola through
    the largest sample and its two neighbours."""
    if len(rows) < 3 or any(len(row) != 2 or not all(math.isfinite(value) for value in row) for row in rows):
        raise MeasureError("a peak time needs three or more finite (time, value) rows")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise MeasureError("waveform times must rise")
    index = max(range(len(rows)), key=lambda k: rows[k][1])
    if index in (0, len(rows) - 1):
        raise MeasureError("the largest value lies at an end of the waveform")
    (t0, v0), (t1, v1), (t2, v2) = rows[index - 1:index + 2]
    curvature = ((v2 - v1) / (t2 - t1) - (v1 - v0) / (t1 - t0)) / (t2 - t0)
    if not curvature < 0:
        raise MeasureError("the waveform is flat at its peak")
    slope = (v1 - v0) / (t1 - t0) - curvature * (t1 - t0)
    return t0 - slope / (2 * curvature)


def error_pct(value, reference):
    """Distance of a value from its reference, in % of the reference."""
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
        raise MeasureError("an error needs a finite value and a positive reference")
    return 100 * abs(value - reference) / reference


def local_peaks(rows, starts, before, window):
    """Height of each pulse above out just before it, from one (time, value) waveform.

    The baseline is the time-weighted mean over `before` seconds up to the pulse's start, and the
    top the largest value within `window` after it.
    """
    if len(rows) < 2 or any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise MeasureError("a waveform needs two or more points in rising time")
    if not (before > 0 and window > 0):
        raise MeasureError("baseline and peak windows must have positive lengths")
    peaks = []
    for start in starts:
        if rows[0][0] > start - before or rows[-1][0] < start + window:
            raise MeasureError(f"the waveform does not cover the pulse at {start:g} s")
        level = [(time, value) for time, value in rows if start - before <= time <= start]
        if len(level) < 2:
            raise MeasureError(f"fewer than two points before the pulse at {start:g} s")
        area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(level, level[1:]))
        baseline = area / (level[-1][0] - level[0][0])
        top = max(value for time, value in rows if start < time <= start + window)
        peaks.append(top - baseline)
    return peaks


def worst_error_pct(peaks, reference):
    """Largest deviation of the peaks from a reference peak, in percent of the reference."""
    if not peaks or not reference > 0:
        raise MeasureError("an error needs peaks and a positive reference")
    return max(100 * abs(peak - reference) / reference for peak in peaks)


def double_injection(voltage_ratios, current_ratios):
    """Loop gain from Middlebrook's voltage and current injections at one cut, point by point.

    Each ratio is the returned signal over the forward one, negated, so a loop in negative feedback
    reads positive at low frequency. The result is exact whatever the impedances on either side.
    """
    if len(voltage_ratios) != len(current_ratios) or not voltage_ratios:
        raise MeasureError("double injection needs matching, non-empty voltage and current ratios")
    loop = []
    for tv, ti in zip(voltage_ratios, current_ratios):
        denominator = tv + ti + 2
        if denominator == 0:
            raise MeasureError("double injection: the two injections cancel")
        loop.append((tv * ti - 1) / denominator)
    return loop


def phase_margin(frequencies, loop):
    """Worst phase margin over the frequencies where the loop gain's magnitude falls through one.

    The phase is unwrapped from the lowest frequency, so a loop that starts in negative feedback
    must start within 180 deg of zero. Returns the margin in degrees and its crossover in Hz.
    """
    if len(frequencies) != len(loop) or len(frequencies) < 3:
        raise MeasureError("phase margin needs matching frequency and loop lists of 3 or more points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if any(value == 0 for value in loop):
        raise MeasureError("phase margin: the loop gain is zero at some frequency")
    phases = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    margins = []
    for k in range(1, len(loop)):
        high, low = abs(loop[k - 1]), abs(loop[k])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossover = math.exp(math.log(frequencies[k - 1]) + share * math.log(frequencies[k] / frequencies[k - 1]))
            margins.append((180 + phases[k - 1] + share * (phases[k] - phases[k - 1]), crossover))
    if not margins:
        raise MeasureError("the loop gain never falls through one")
    return min(margins)
