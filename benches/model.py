"""Block runs at one corner, the real-number model built from them, and the transistor channel at the model's code."""

import math
import re
import subprocess
import sys

from channel_run import CSA_OUT, PERIOD, PLATE_B, ROOT, Setting, core_node, hit, simulate, static_channel
from model_records import model_sources
from measure import (MeasureError, cutoff_hz, decay_fit, error_pct, figures, highpass_zero_fit, lagged_lowpass_cutoff_hz,
                     lagged_lowpass_fit, local_peaks, natural_frequency_for_cutoff, peak_time, polynomial_fit, read_table,
                     require, reset_fit, rising_crossing)

# the shaper's high-pass node, a port of the core
HIGH_PASS = "xchannel.pz"
CHARGE_FC = 4
CODES = range(32)
SWEEP_V = 0.15
SWEEP_STEP = 0.005
UNIT = "w=20u l=20u"
TIME_STEP = 0.25e-9

# one replica trial timed as cal_sar times it: 16 periods of integration with the chop after 8,
# then the strobe, with the comparator clocked half a period into it
TRIAL_START = 0.3e-6
CHOP = TRIAL_START + 8 * PERIOD
STROBE = TRIAL_START + 16 * PERIOD
COMPARE = STROBE + PERIOD / 2
TRIAL_END = STROBE + PERIOD
WINDOW = 16 * PERIOD
EDGE = 0.2e-9
# the comparator's latch has resolved this long after its clock
DECIDED = 5e-9

CSA_HIT = 2.3e-6
DECAY_WINDOW = (0.15e-6, 6e-6)
# an over-range hit after the decay window drives csa_out into its ceiling, and its fall from there
# shows where the follower's bias limits the reset
OVER_RANGE_FC = 80
OVER_RANGE_HIT = CSA_HIT + 6.5e-6
CEILING_WINDOW = 0.6e-6
OVER_RANGE_STOP = OVER_RANGE_HIT + 20e-6
FALL_BAND = (0.5, 0.8)
# the 4 fC step as the high-pass node sees it, from its decay in this window
HIGH_PASS_WINDOW = (0.1e-6, 0.6e-6)

AC_POINTS = 40
AC_RANGE = (1e4, 2e6)
CUTOFF_RANGE = (1e4, 2e7)

PULSE_START = 1e-6
PULSE_STOP = 3e-6
# the detector pulse of channel_run.hit is 2 ns long and centred 1 ns after its start, while the
# model collects the charge at once
HIT_CENTRE = 1e-9

# replica trials at three codes this far apart, around the code of the shaper's fit
REPLICA_SPACING = 4

# a reset whose decay is exponential gets this slope, which keeps it linear within 0.03 % up to
# the ceiling
RESET_SLOPE_LINEAR = 1e3

# leakage and over-range checks, as the counting bench runs them
LEAKAGE = 5e-9
RECOVERY_GAP = 20e-6
PULSE_BEFORE = 0.2e-6
PULSE_WINDOW = 2e-6

# the servo's output devices and loop speed are not measured: weak-inversion devices off at their
# rails, and a crossover at 5 nA a twentieth of the reset's own corner
SERVO_SLOPE = 0.035
SERVO_CURRENT = 1e-15
SERVO_SPREAD = 20


def capacitor_units(path):
    """Unit capacitors of a schematic, counted by the pair of nodes that they join."""
    units = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[3] == "cap_cmim" and " ".join(words[4:6]) == UNIT:
            units[tuple(words[1:3])] = units.get(tuple(words[1:3]), 0) + 1
    return units


def section_units(path, section="xota1_"):
    """OTA units in parallel in one section of a schematic."""
    lines = (ROOT / path).read_text().splitlines()
    return sum(1 for line in lines if line.startswith(section) and line.split()[-1] == "ota")


def ota_characterisation(setting):
    """One ota unit's output current against its input at every code, through the bias block, the
    dac and the core's tail diode, and the replica's ota at its own operating point beside it; the
    capacitance of one cap_cmim unit; the divider's taps."""
    table = setting.folder / "ota_sweep.txt"
    buffers = "\n".join(f"vbit{bit} bit{bit} 0 0\nxbuffer{bit} d{bit} bit{bit} vdd 0 sg13g2_buf_1"
                        for bit in (4, 3, 2, 1, 0))
    bits = "\n".join(f"  let b{bit} = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})\n"
                     f"  alter vbit{bit} dc = b{bit} * {setting.vdd}" for bit in (4, 3, 2, 1, 0))
    body = f"""
vsupply vdd 0 {setting.vdd}
ireference 0 iref 10u
rreference iref 0 10meg
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xcsa_diode ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbuf_diode ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=2u ng=1
{buffers}
xdac ib_dac itail d4 d3 d2 d1 d0 vdd 0 dac
xdiode itail itail 0 0 sg13_lv_nmos w=16u l=4u ng=2
vmid mid 0 {setting.vdd / 2}
vin inp mid dc 0
xota inp mid out itail vdd 0 ota
vout out mid 0
* the replica's ota as the chopper and the return buffer bias it: inputs at the taps' mean,
* output at v_int, the same input step as the unit
brep_mid rep_mid 0 v=(v(v_hi)+v(v_lo))/2
erep_in rep_in rep_mid inp mid 1
xrep_ota rep_in rep_mid rep_out itail vdd 0 ota
brep_hold rep_hold 0 v=v(v_int)
vrep_out rep_out rep_hold 0
xunit top 0 cap_cmim {UNIT}
vunit top 0 dc 0 ac 1
xdivider v_hi v_lo v_int v_thl vdd 0 divider
.control
op
let tap_step = v(v_hi) - v(v_lo)
let tap_threshold = v(v_int) - v(v_thl)
print tap_step tap_threshold
set appendwrite
let code = 0
while code lt {len(CODES)}
{bits}
  dc vin {-SWEEP_V} {SWEEP_V} {SWEEP_STEP}
  wrdata {table} i(vout) i(vrep_out)
  destroy dc1
  let code = code + 1
end
ac lin 1 1meg 1meg
let unit_farad = mag(i(vunit)) / (2 * pi * 1e6)
print unit_farad
.endc
"""
    table.unlink(missing_ok=True)
    unit, step, threshold = require(figures(simulate(setting, "ota", body, levels=[])),
                                    "unit_farad", "tap_step", "tap_threshold")
    rows = read_table(table, 4)
    points = round(2 * SWEEP_V / SWEEP_STEP) + 1
    if len(rows) != points * len(CODES):
        raise MeasureError(f"ota sweep: {len(rows)} rows, expected {points * len(CODES)}")
    coefficients, offsets = [], []
    for code in CODES:
        sweep = rows[code * points:(code + 1) * points]
        _, gm, gm2, gm3 = polynomial_fit([row[0] for row in sweep], [row[1] for row in sweep], 3)
        if not gm > 0:
            raise MeasureError(f"ota: no transconductance at code {code}")
        coefficients.append((gm, gm2, gm3))
        offsets.append(input_offset(polynomial_fit([row[0] for row in sweep], [row[3] for row in sweep], 3)))
    return unit, threshold / step, coefficients, offsets


def input_offset(polynomial):
    """Input offset V_os of an ota whose current is i(v) = f(v + V_os), from the cubic fit of i(v),
    constant term first: minus the root of i(v) nearest zero, by Newton's method."""
    constant, gm, gm2, gm3 = polynomial
    if not gm > 0:
        raise MeasureError("an offset needs a positive transconductance")
    root = 0.0
    for _ in range(20):
        current = constant + root * (gm + root * (gm2 + root * gm3))
        slope = gm + root * (2 * gm2 + 3 * root * gm3)
        if not slope > 0:
            raise MeasureError("the ota's current turns back before its zero")
        root -= current / slope
    if not abs(constant + root * (gm + root * (gm2 + root * gm3))) <= 1e-9 * gm * max(abs(root), 1e-3):
        raise MeasureError("no zero of the ota's current")
    return -root


def replica_drive(coefficients, step, offset):
    """The model's replica current averaged over a chopped trial: f(V_step + V_os) with chop low and
    -f(-V_step + V_os) with chop high, each for half the window."""
    gm, gm2, gm3 = coefficients

    def current(v):
        return v * (gm + v * (gm2 + v * gm3))

    return (current(step + offset) - current(-step + offset)) / 2


def comparator_offset(setting):
    """The comparator bench's own deck at this corner; its offset at the pins, in volts."""
    lines = (ROOT / "benches/comparator.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    found = figures(simulate(setting, "comparator", "\n".join(body), levels=[]))
    resolves, offset_mv = require(found, "resolves_3mv", "cmp_offset_mv")
    if resolves != 1:
        raise MeasureError("comparator: does not resolve 3 mV, so its offset is not measured")
    return offset_mv * 1e-3


def predicted_code(gm, ratio_per_siemens, target):
    """The code that the search stops at: each bit is kept while the integrated ratio falls short."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if gm[code + bit] * ratio_per_siemens < target:
            code += bit
    return code


def trial_controls(vdd):
    """Sources for the replica's logic nets that run one trial as cal_sar times it."""
    def pulse(start, stop):
        return f"pwl(0 0 {start} 0 {start + EDGE} {vdd} {stop} {vdd} {stop + EDGE} 0)"

    return {
        "rep_reset_l": f"pwl(0 {vdd} {TRIAL_START} {vdd} {TRIAL_START + EDGE} 0 {TRIAL_END} 0 {TRIAL_END + EDGE} {vdd})",
        "chop_l": pulse(CHOP, STROBE),
        "strobe_l": pulse(STROBE, TRIAL_END),
        "compare_l": pulse(COMPARE, COMPARE + PERIOD),
    }


def trial_saves(setting):
    plate_a = core_node(setting, "xchannel.xcore", "xreplica.plate_a")
    return f"save v({PLATE_B}) v({plate_a}) v(xchannel.v_int) v(xchannel.v_thl) v(xchannel.v_hi) v(xchannel.v_lo)"


def trial_measures(setting):
    plate_a = core_node(setting, "xchannel.xcore", "xreplica.plate_a")
    before = COMPARE - 1e-9
    return f"""meas tran step_hi avg v(xchannel.v_hi) from={TRIAL_START} to={STROBE}
meas tran step_lo avg v(xchannel.v_lo) from={TRIAL_START} to={STROBE}
meas tran start_a find v({plate_a}) at={TRIAL_START - 1e-9}
meas tran start_b find v({PLATE_B}) at={TRIAL_START - 1e-9}
meas tran int_tap find v(xchannel.v_int) at={before}
meas tran thl_tap find v(xchannel.v_thl) at={before}
meas tran plate_end find v({PLATE_B}) at={before}
meas tran thl_decided find v(xchannel.v_thl) at={COMPARE + DECIDED}
meas tran plate_decided find v({PLATE_B}) at={COMPARE + DECIDED}"""


def trial_result(found, name):
    """The replica's integrated voltage at the comparator's clock, the taps, and the comparator's
    own kick on plate b against v_thl before it decides."""
    (step_hi, step_lo, start_a, start_b, int_tap, thl_tap, plate_end, thl_decided, plate_decided) = require(
        found, "step_hi", "step_lo", "start_a", "start_b", "int_tap", "thl_tap", "plate_end", "thl_decided",
        "plate_decided")
    if not step_hi > step_lo:
        raise MeasureError(f"{name}: v_hi is not above v_lo")
    if abs(start_a - start_b) > 1e-3:
        raise MeasureError(f"{name}: C_rep starts its trial at {1e3 * (start_a - start_b):.2f} mV")
    return {
        "step": step_hi - step_lo,
        "threshold": int_tap - thl_tap,
        "integrated": int_tap - plate_end,
        "kick": (plate_decided - thl_decided) - (plate_end - thl_tap),
    }


def amplifier_characterisation(setting, code):
    """The static channel at one code: a replica trial, then a 4 fC hit whose step and decay at
    csa_out give the charge amplifier's gain and reset with its real load, then an over-range hit
    that gives csa_out's ceiling."""
    table = setting.folder / "csa_step.txt"
    stimulus = hit(CHARGE_FC * 1e-15, CSA_HIT) + "\n" + hit(OVER_RANGE_FC * 1e-15, OVER_RANGE_HIT, "iover_range")
    body = static_channel(setting, code, stimulus, controls=trial_controls(setting.vdd)) + f"""
.control
{trial_saves(setting)} v({CSA_OUT}) v({HIGH_PASS})
tran 1n {OVER_RANGE_STOP}
{trial_measures(setting)}
meas tran csa_base avg v({CSA_OUT}) from={CSA_HIT - 0.2e-6} to={CSA_HIT}
meas tran high_pass_base avg v({HIGH_PASS}) from={CSA_HIT - 0.2e-6} to={CSA_HIT}
meas tran csa_top max v({CSA_OUT}) from={OVER_RANGE_HIT} to={OVER_RANGE_HIT + CEILING_WINDOW}
wrdata {table} v({CSA_OUT}) v({HIGH_PASS})
.endc
"""
    found = figures(simulate(setting, "amplifier", body))
    result = trial_result(found, "amplifier")
    csa_base, high_pass_base, csa_top = require(found, "csa_base", "high_pass_base", "csa_top")
    table_rows = read_table(table, 4)
    rows = [(row[0], row[1]) for row in table_rows]
    high_pass = [(row[0] - CSA_HIT, row[3] - high_pass_base) for row in table_rows
                 if CSA_HIT <= row[0] < OVER_RANGE_HIT]
    result["high_pass_step"], result["high_pass_decay"] = decay_fit(high_pass, *HIGH_PASS_WINDOW)
    trace = [(time - CSA_HIT, value - csa_base) for time, value in rows if CSA_HIT <= time < OVER_RANGE_HIT]
    # a fast reset (ff_hot) brings csa_out to its rest within the window, so the fit stops where
    # csa_out first falls below 2 % of its largest value
    top = max(value for _, value in trace)
    end = next((time for time, value in trace if time > DECAY_WINDOW[0] and value < 0.02 * top), DECAY_WINDOW[1])
    amplitude, decay, slope = reset_fit(trace, DECAY_WINDOW[0], min(end, DECAY_WINDOW[1]))
    ceiling = csa_top - csa_base
    if not ceiling < 0.9 * amplitude * OVER_RANGE_FC / CHARGE_FC:
        raise MeasureError(f"amplifier: {OVER_RANGE_FC} fC does not reach csa_out's ceiling")
    over_range = [(time - OVER_RANGE_HIT, value - csa_base) for time, value in rows if time >= OVER_RANGE_HIT]
    result.update(csa_gain=amplitude / (CHARGE_FC * 1e-15), csa_decay=decay, reset_slope=slope,
                  csa_ceiling=ceiling, fall_rate=fall_rate(over_range, ceiling),
                  csa_rise=rising_crossing(trace, amplitude * (1 - math.exp(-1))))
    return result


def delivered_gain(amplifier, coupling):
    """csa_gain as the high-pass node sees the step: the amplitude of hp's decay, less the gain of
    csa_out's first-order rise on it (tau/(tau - rise)) and over the coupling. With the pole-zero
    copies hp sees the charge itself, which the extrapolation of csa_out to the hit overstates,
    because csa_out rings and the reset lags over its first 100 ns."""
    tau, rise = amplifier["high_pass_decay"], amplifier["csa_rise"]
    if not (tau > rise > 0 and coupling > 0):
        raise MeasureError("amplifier: the high-pass's decay is not slower than csa_out's rise")
    return amplifier["high_pass_step"] * (tau - rise) / (coupling * tau) / (CHARGE_FC * 1e-15)


def fall_rate(rows, ceiling):
    """Mean rate at which csa_out falls from 80 to 50 % of its ceiling after an over-range hit, in
    V/s, from the interpolated crossings, or None where it does not get there."""
    top = max(range(len(rows)), key=lambda index: rows[index][1])
    crossings = []
    for level in (ceiling * share for share in reversed(FALL_BAND)):
        for (t1, v1), (t2, v2) in zip(rows[top:], rows[top + 1:]):
            if v1 > level >= v2 and (not crossings or t2 > crossings[-1]):
                crossings.append(t1 + (t2 - t1) * (v1 - level) / (v1 - v2))
                break
    if len(crossings) < 2:
        return None
    if not crossings[1] > crossings[0]:
        raise MeasureError("amplifier: csa_out's fall from its ceiling is not in rising time")
    return ceiling * (FALL_BAND[1] - FALL_BAND[0]) / (crossings[1] - crossings[0])


def reset_law(amplifier, copies):
    """The reset's I0 and n UT from the 4 fC decay, and the follower's bias from the over-range fall:
    where csa_out falls slower than the exponential allows, the reset and its copies share the
    follower's bias."""
    gain, decay, slope = amplifier["csa_gain"], amplifier["csa_decay"], amplifier["reset_slope"]
    if slope is None:
        slope = RESET_SLOPE_LINEAR
    current = abs(slope) / (gain * decay)
    follower = 0.0
    rate = amplifier["fall_rate"]
    if slope > 0 and rate is not None:
        middle = amplifier["csa_ceiling"] * sum(FALL_BAND) / 2
        if rate < 0.5 * gain * current * math.expm1(min(middle / slope, 700)):
            follower = (1 + copies) * (rate / gain + current)
    return current, slope, follower


def device_size(words, name):
    for word in words[6:]:
        key, _, value = word.partition("=")
        if key == name:
            scale = {"u": 1e-6, "n": 1e-9}.get(value[-1:], 1.0)
            try:
                return float(value.rstrip("un")) * scale
            except ValueError:
                break
    raise MeasureError(f"no {name} on {words[0]}")


def pole_zero_copies(path):
    """Reset units into pz per reset unit into the input, from the schematic of the charge
    amplifier's feedback. The reset is the pmos from cz into the input, and its copies are the
    other pmos devices from cz with the reset's gate, whatever their drain passes through on the
    way to pz. Their total width over the reset's is the ratio, and they must share its length."""
    devices = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and words[5] == "sg13_lv_pmos" and words[3] == "cz":
            devices.append(words)
    resets = [words for words in devices if words[1] == "in"]
    if not resets:
        if any("pz" in words[1] for words in devices):
            raise MeasureError(f"{path}: copies into pz but no reset into the input")
        return 0.0
    gate = resets[0][2]
    copies = [words for words in devices if words[1] != "in" and words[2] == gate]
    if len({device_size(words, "l") for words in resets + copies}) > 1:
        raise MeasureError(f"{path}: the reset and its copies differ in length")
    return sum(device_size(words, "w") for words in copies) / sum(device_size(words, "w") for words in resets)


def leakage_standing(setting, code):
    """csa_out's standing shift for leakage of both signs at the input, from operating points of the
    static channel: the leakage at which a servo holds it, or the reset's own standing voltage."""
    steps = []
    for name, current in (("none", 0.0), ("with", LEAKAGE), ("against", -LEAKAGE)):
        steps.append(f"alter ileakage dc={current}\nop\nlet csa_{name} = v({CSA_OUT})\nprint csa_{name}")
    body = static_channel(setting, code, "ileakage in 0 dc 0") + ".control\n" + "\n".join(steps) + "\n.endc\n"
    none, with_leakage, against = require(figures(simulate(setting, "leakage_op", body)),
                                          "csa_none", "csa_with", "csa_against")
    return with_leakage - none, against - none


def servo_law(standing, current, slope, decay):
    """The servo's offset from the standing shifts where the reset alone cannot account for them,
    and its rate from a crossover at 5 nA SERVO_SPREAD times below the reset's corner."""
    if slope <= 0:
        return 0.0, 0.0
    alone = [slope * math.log1p(LEAKAGE / current), -slope * math.log1p(-LEAKAGE / current) if LEAKAGE < current
             else math.inf]
    if not all(abs(shift) < 0.5 * abs(bound) for shift, bound in zip(standing, alone)):
        return 0.0, 0.0
    offset = sum(abs(shift) for shift in standing) / 2
    reset_conductance = current * math.exp(offset / slope) / slope
    return offset, reset_conductance / (SERVO_SPREAD * decay) / (LEAKAGE / SERVO_SLOPE)


def shaper_characterisation(setting, code):
    """The shaper's high-pass (csa_out to hp) and low-pass (hp to out) at one code, each fitted by
    its ideal section, and a replica trial at the same code."""
    table = setting.folder / "shaper_ac.txt"
    body = static_channel(setting, code, "iac in 0 dc 0 ac 1", controls=trial_controls(setting.vdd)) + f"""
.control
ac dec {AC_POINTS} {AC_RANGE[0]} {AC_RANGE[1]}
let highpass = v({HIGH_PASS}) / v({CSA_OUT})
let lowpass = v(out) / v({HIGH_PASS})
let highpass_re = real(highpass)
let highpass_im = imag(highpass)
let lowpass_re = real(lowpass)
let lowpass_im = imag(lowpass)
wrdata {table} highpass_re highpass_im lowpass_re lowpass_im
destroy ac1
{trial_saves(setting)}
tran 1n {TRIAL_END + 0.1e-6}
{trial_measures(setting)}
.endc
"""
    result = trial_result(figures(simulate(setting, "shaper", body)), "shaper")
    rows = read_table(table, 8)
    frequencies = [row[0] for row in rows]
    lowpass = [complex(row[5], row[7]) for row in rows]
    # the pole-zero copies pass csa_out to hp through the reset's conductance, which the model
    # holds in its own equation, so the fit takes it apart from the coupling
    result["floor"], result["coupling"], result["tau_hp"] = highpass_zero_fit(
        frequencies, [complex(row[1], row[3]) for row in rows])
    _, result["omega0"], result["quality"], result["lag"] = lagged_lowpass_fit(frequencies, lowpass)
    result["cutoff"] = cutoff_hz(frequencies, [abs(h) for h in lowpass])
    return result


def replica_trial(setting, code, name):
    """One replica trial on the static channel at a code."""
    # with the default tolerances the trial at code 27 stopped at 1.98 us with a time step too small
    # on the supply's inductor (ss_hot, new charge amplifier)
    body = static_channel(setting, code, "", controls=trial_controls(setting.vdd)) + f"""
.options abstol=1e-11 chgtol=1e-15
.control
{trial_saves(setting)}
tran 1n {TRIAL_END + 0.1e-6}
{trial_measures(setting)}
.endc
"""
    return trial_result(figures(simulate(setting, name, body)), name)


def replica_codes(code):
    """Three codes REPLICA_SPACING apart around a code, inside the dac's range."""
    low = min(max(code - REPLICA_SPACING, 0), len(CODES) - 1 - 2 * REPLICA_SPACING)
    return [low + k * REPLICA_SPACING for k in range(3)]


def replica_gain_law(codes, gains, centre):
    """Gain at the centre code and its slope per code, from a straight line through the trials."""
    if len(set(codes)) < 3 or len(codes) != len(gains):
        raise MeasureError("the replica's gain needs trials at three different codes")
    if not all(gain > 0 for gain in gains):
        raise MeasureError("a replica trial integrated against its step")
    at_centre, slope = polynomial_fit([code - centre for code in codes], gains, 1)
    return at_centre, slope


def write_parameters(path, corner, values, coefficients):
    lines = [f"# heightshaper model parameters at {corner}"]
    lines += [f"{name} {value:.6e}" for name, value in values.items()]
    for code, (gm, gm2, gm3) in enumerate(coefficients):
        lines += [f"gm_{code} {gm:.6e}", f"gm2_{code} {gm2:.6e}", f"gm3_{code} {gm3:.6e}"]
    path.write_text("\n".join(lines) + "\n")


def compile_model(setting):
    program = setting.folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, model_sources()),
                               str(ROOT / "model/model_run.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError("the model does not compile:\n" + compiled.stdout + compiled.stderr)
    return program


def model_log(setting, program, name, *options):
    result = subprocess.run(["vvp", "-n", program.name, f"+charge={CHARGE_FC}", f"+pulse=pulse_{name}.txt", *options],
                            cwd=setting.folder, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (setting.folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", log):
        raise MeasureError(f"the model failed at {setting.corner}, see {setting.folder / name}.log")
    return figures(log)


def run_model(setting, program):
    """The model under Icarus in the signoff folder: power-up, calibration by cal_sar, then a hit,
    and the -3 dB point of a copy of its shaper at the code found."""
    found = model_log(setting, program, "model")
    code, cycles, peak_mv, cutoff_mhz = require(found, "code", "cal_cycles", "peak_mv", "lowpass_cutoff_mhz")
    rows = read_table(setting.folder / "pulse_model.txt", 2)
    return int(code), cycles, peak_mv * 1e-3, peak_time(rows), cutoff_mhz * 1e6


def model_counting(setting, program, code):
    """The model's 4 fC peaks, each above out just before it, with leakage of both signs and
    RECOVERY_GAP after an over-range hit. Each run calibrates again and must reach the same code."""
    runs = {"with": [f"+leakage={LEAKAGE!r}"], "against": [f"+leakage={-LEAKAGE!r}"],
            "recovery": [f"+over_range={OVER_RANGE_FC}", f"+gap_us={RECOVERY_GAP * 1e6!r}"]}
    peaks = {}
    for name, options in runs.items():
        found = model_log(setting, program, f"model_{name}", "+no_cutoff", *options)
        if int(require(found, "code")[0]) != code:
            raise MeasureError(f"the model calibrates to another code with {name}")
        peaks[name] = require(found, "peak_mv")[0] * 1e-3
    return peaks


def transistor_counting(setting, code):
    """The static channel at the model's code: 4 fC with leakage of both signs, and 4 fC
    RECOVERY_GAP after an over-range hit, each peak above out just before it."""
    start = PULSE_START
    cases = {"with": ([(start, CHARGE_FC)], f"ileakage in 0 dc {LEAKAGE}"),
             "against": ([(start, CHARGE_FC)], f"ileakage in 0 dc {-LEAKAGE}"),
             "recovery": ([(start, OVER_RANGE_FC), (start + RECOVERY_GAP, CHARGE_FC)], "")}
    peaks = {}
    for name, (hits, extra) in cases.items():
        table = setting.folder / f"counting_{name}.txt"
        sources = "\n".join(hit(charge * 1e-15, at, f"idetector{index}") for index, (at, charge) in enumerate(hits))
        stop = hits[-1][0] + PULSE_WINDOW
        body = static_channel(setting, code, sources + "\n" + extra) + f"""
.control
save v(out)
tran 5n {stop + 0.1e-6}
wrdata {table} v(out)
.endc
"""
        simulate(setting, f"counting_{name}", body)
        peaks[name] = local_peaks(read_table(table, 2), [hits[-1][0]], PULSE_BEFORE, PULSE_WINDOW)[0]
    return peaks


def transistor_pulse(setting, code):
    """The static channel at a code: the magnitude of its low-pass (out over hp) and a 4 fC hit,
    whose pulse above the baseline is timed from the hit."""
    table = setting.folder / "pulse_raw.txt"
    response = setting.folder / "lowpass_transistor.txt"
    stimulus = hit(CHARGE_FC * 1e-15, PULSE_START) + "\niac in 0 dc 0 ac 1"
    body = static_channel(setting, code, stimulus) + f"""
.control
save v(out) v({HIGH_PASS})
ac dec {AC_POINTS} {CUTOFF_RANGE[0]} {CUTOFF_RANGE[1]}
let lowpass = mag(v(out) / v({HIGH_PASS}))
wrdata {response} lowpass
destroy ac1
tran 2n {PULSE_STOP}
meas tran baseline avg v(out) from={PULSE_START - 0.2e-6} to={PULSE_START}
meas tran top max v(out) from={PULSE_START} to={PULSE_STOP}
wrdata {table} v(out)
.endc
"""
    baseline, top = require(figures(simulate(setting, "pulse", body)), "baseline", "top")
    rows = [(time - PULSE_START - HIT_CENTRE, value - baseline) for time, value in read_table(table, 2)
            if time >= PULSE_START]
    (setting.folder / "pulse_transistor.txt").write_text("".join(f"{time:.5e} {value:.6e}\n" for time, value in rows))
    magnitudes = read_table(response, 2)
    cutoff = cutoff_hz([row[0] for row in magnitudes], [row[1] for row in magnitudes])
    return top - baseline, peak_time(rows), cutoff


def main():
    setting = Setting()
    shaper_units = section_units("spice/shaper.sp")
    if not shaper_units:
        raise MeasureError("spice/shaper.sp has no ota units in its first integrator")
    replica_units = capacitor_units("spice/replica.sp")
    unit, divider_ratio, coefficients, offsets = ota_characterisation(setting)
    gm = [row[0] for row in coefficients]
    c_rep = replica_units[("plate_a", "plate_b")] * unit
    decision_offset = comparator_offset(setting)

    # a first replica trial at the code an ideal replica would reach gives the replica's gain, and
    # the shaper is measured at the code that this gain predicts
    first_code = predicted_code(gm, WINDOW / c_rep, divider_ratio)
    amplifier = amplifier_characterisation(setting, first_code)
    first_gain = amplifier["integrated"] * c_rep / (gm[first_code] * amplifier["step"] * WINDOW)
    shaper_code = predicted_code(gm, first_gain * WINDOW * amplifier["step"] / c_rep,
                                 amplifier["threshold"] + amplifier["kick"])
    shaper = shaper_characterisation(setting, shaper_code)
    copies = pole_zero_copies("spice/csa.sp")
    csa_step_gain = amplifier["csa_gain"]
    amplifier["csa_gain"] = delivered_gain(amplifier, shaper["coupling"])
    reset_current, reset_slope, follower_current = reset_law(amplifier, copies)
    standing = leakage_standing(setting, shaper_code)
    servo_offset, servo_rate = servo_law(standing, reset_current, reset_slope, amplifier["csa_decay"])

    # the replica's gain at three codes against the model's own drive, with its offset and curvature
    replica_offset = offsets[shaper_code]
    trials = {shaper_code: shaper}
    for code in replica_codes(shaper_code):
        if code not in trials:
            trials[code] = replica_trial(setting, code, f"replica_{code}")
    codes = replica_codes(shaper_code)
    gains = [trials[code]["integrated"] * c_rep
             / (WINDOW * replica_drive(coefficients[code], trials[code]["step"], replica_offset)) for code in codes]
    replica_gain, replica_slope = replica_gain_law(codes, gains, shaper_code)

    # capacitances referred to the ota units' gm at that code: tau_hp = (c_hp + c_hp_node)/G,
    # w0 = G/sqrt(c_lp1 c_out) and Q = sqrt(c_out/c_lp1). the low-pass is fitted as a second-order
    # section behind a first-order lag, which carries the excess phase that a second-order fit can
    # only trade against the magnitude. it keeps the fitted Q and lag and takes its w0 from the
    # measured cutoff
    section = shaper_units * gm[shaper_code]
    quality, tau_hp, coupling, lag = shaper["quality"], shaper["tau_hp"], shaper["coupling"], shaper["lag"]
    omega0 = natural_frequency_for_cutoff(shaper["cutoff"], quality, lag)
    values = {
        "time_step": TIME_STEP,
        "csa_gain": amplifier["csa_gain"],
        "csa_rise": amplifier["csa_rise"],
        "csa_ceiling": amplifier["csa_ceiling"],
        "reset_current": reset_current,
        "reset_slope": reset_slope,
        "follower_current": follower_current,
        "clamp_level": amplifier["csa_ceiling"],
        "clamp_conductance": 0.0,
        "servo_rate": servo_rate,
        "servo_current": SERVO_CURRENT if servo_rate > 0 else 0.0,
        "servo_slope": SERVO_SLOPE,
        "servo_offset": servo_offset,
        "pole_zero_ratio": copies,
        "shaper_units": shaper_units,
        "c_hp": coupling * tau_hp * section,
        "c_hp_node": (1 - coupling) * tau_hp * section,
        "c_lp1": section / (omega0 * quality),
        "c_out": section * quality / omega0,
        "lowpass_lag": lag,
        "c_rep": c_rep,
        "replica_gain": replica_gain,
        "replica_gain_slope": replica_slope,
        "replica_code": shaper_code,
        "replica_offset": replica_offset,
        "divider_step": shaper["step"],
        "divider_threshold": shaper["threshold"],
        "comparator_kick": shaper["kick"],
        "comparator_offset": decision_offset,
    }
    write_parameters(setting.folder / "model.txt", setting.corner, values, coefficients)
    program = compile_model(setting)
    code, cycles, model_peak, model_peaking, model_cutoff = run_model(setting, program)
    model_peaks = model_counting(setting, program, code)
    transistor_peak, transistor_peaking, transistor_cutoff = transistor_pulse(setting, code)
    transistor_peaks = transistor_counting(setting, code)

    # the model's low-pass from its parameters, beside the one measured on the model
    equation_omega0 = shaper_units * gm[code] / math.sqrt(values["c_lp1"] * values["c_out"])
    equation_cutoff = lagged_lowpass_cutoff_hz(equation_omega0, math.sqrt(values["c_out"] / values["c_lp1"]), lag)

    print(f"unit_ff = {unit * 1e15:.2f}")
    print(f"csa_gain_mv_per_fc = {amplifier['csa_gain'] * 1e-12:.4f}")
    print(f"csa_step_mv_per_fc = {csa_step_gain * 1e-12:.4f}")
    print(f"csa_rise_ns = {amplifier['csa_rise'] * 1e9:.2f}")
    print(f"csa_decay_us = {amplifier['csa_decay'] * 1e6:.2f}")
    print(f"reset_slope_mv = {reset_slope * 1e3:.2f}")
    print(f"reset_current_pa = {reset_current * 1e12:.3f}")
    print(f"follower_current_ua = {follower_current * 1e6:.4f}")
    print(f"pole_zero_ratio = {copies:.2f}")
    print(f"standing_with_mv = {standing[0] * 1e3:.3f}")
    print(f"standing_against_mv = {standing[1] * 1e3:.3f}")
    print(f"servo_offset_mv = {servo_offset * 1e3:.3f}")
    print(f"servo_rate_per_s = {servo_rate:.4g}")
    print(f"csa_ceiling_mv = {amplifier['csa_ceiling'] * 1e3:.1f}")
    print(f"first_code = {first_code}")
    print(f"first_replica_gain = {first_gain:.4f}")
    print(f"shaper_code = {shaper_code}")
    for trial_code, gain in zip(codes, gains):
        print(f"replica_gain_{trial_code} = {gain:.4f}")
    print(f"replica_gain = {replica_gain:.4f}")
    print(f"replica_gain_slope_pct = {100 * replica_slope / replica_gain:.4f}")
    print(f"replica_offset_mv = {replica_offset * 1e3:.3f}")
    print(f"comparator_offset_mv = {decision_offset * 1e3:.4f}")
    print(f"kick_mv = {shaper['kick'] * 1e3:.3f}")
    print(f"f0_fit_mhz = {shaper['omega0'] / (2 * math.pi) / 1e6:.4f}")
    print(f"f0_mhz = {omega0 / (2 * math.pi) / 1e6:.4f}")
    print(f"quality = {quality:.4f}")
    print(f"lowpass_lag_ns = {lag * 1e9:.2f}")
    print(f"coupling = {coupling:.4f}")
    print(f"highpass_floor = {shaper['floor']:.5f}")
    print(f"pole_zero_floor = {copies * reset_current / abs(reset_slope) / section:.5f}")
    print(f"tau_hp_ns = {tau_hp * 1e9:.1f}")
    print(f"fit_cutoff_mhz = {shaper['cutoff'] / 1e6:.4f}")
    print(f"code = {code}")
    print(f"cal_cycles = {cycles:.1f}")
    print(f"fc_equation_mhz = {equation_cutoff / 1e6:.4f}")
    print(f"fc_mhz = {model_cutoff / 1e6:.4f}")
    print(f"transistor_fc_mhz = {transistor_cutoff / 1e6:.4f}")
    print(f"cutoff_error_pct = {error_pct(model_cutoff, transistor_cutoff):.3f}")
    print(f"peaking_ns = {model_peaking * 1e9:.2f}")
    print(f"transistor_peaking_ns = {transistor_peaking * 1e9:.2f}")
    print(f"peaking_error_pct = {error_pct(model_peaking, transistor_peaking):.3f}")
    print(f"peak_mv = {model_peak * 1e3:.3f}")
    print(f"transistor_peak_mv = {transistor_peak * 1e3:.3f}")
    print(f"peak_error_pct = {error_pct(model_peak, transistor_peak):.3f}")
    for name in ("with", "against", "recovery"):
        print(f"{name}_peak_mv = {model_peaks[name] * 1e3:.3f}")
        print(f"transistor_{name}_peak_mv = {transistor_peaks[name] * 1e3:.3f}")
    # in % of the lone 4 fC pulse, since a blinded channel's own peak can be near zero or negative
    mismatch = {name: 100 * abs(model_peaks[name] - transistor_peaks[name]) / transistor_peak for name in model_peaks}
    print(f"leakage_error_pct = {max(mismatch['with'], mismatch['against']):.3f}")
    print(f"recovery_error_pct = {mismatch['recovery']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
