import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_records  # noqa: E402

GAIN = 2e13
STEP = 0.08

# the charge amplifier alone on a 0.25 ns tick, CHARGE fC at 100 ns, then csa_out every 100 ns
TOP = """`timescale 1ns / 1ps
module feedback_top;
    logic tick = 1'b0;
    real collected_fc = 0.0, out, flow, pole_zero;
    always #0.125 tick = ~tick;
    charge_amplifier amplifier (
        .tick(tick), .time_step(0.25e-9), .collected_fc(collected_fc), .leakage(LEAKAGE), .hold(1'b0),
        .gain(GAIN), .rise(12e-9), .ceiling(CEILING), .reset_current(CURRENT), .reset_slope(SLOPE),
        .follower_current(FOLLOWER), .pole_zero_ratio(RATIO), .clamp_level(CLAMP),
        .clamp_conductance(CONDUCTANCE), .servo_rate(RATE), .servo_current(SERVO), .servo_slope(0.035), .servo_offset(OFFSET),
        .reset_flow(flow), .pole_zero_flow(pole_zero), .out(out));
    initial begin
        #100 collected_fc = (CHARGE);
        repeat ((ROWS)) begin
            #100;
            $display("csa %.1f %.9e %.9e %.9e", $realtime - 100.0, out, flow, pole_zero);
        end
        $finish;
    end
endmodule
"""


def run(tmp_path, **settings):
    values = dict(LEAKAGE=0.0, GAIN=GAIN, CEILING=0.5, CURRENT=2e-9, SLOPE=0.035, FOLLOWER=0.0, RATIO=0.0,
                  CLAMP=0.5, CONDUCTANCE=0.0, RATE=0.0, SERVO=0.0, OFFSET=0.0, CHARGE=4.0, ROWS=60)
    values.update(settings)
    text = TOP
    for name, value in values.items():
        text = text.replace(f"({name})", f"({value!r})")
    top = tmp_path / "feedback_top.sv"
    top.write_text(text)
    program = tmp_path / "feedback.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(model_records.ROOT / "model/charge_amplifier.sv"),
                    str(top)], check=True, capture_output=True)
    log = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60).stdout
    return [tuple(float(word) for word in line.split()[1:]) for line in log.splitlines() if line.startswith("csa ")]


def reset_decay(time, start, current, slope):
    # dv/dt = -GAIN I0 sgn(nUT) (exp(v/nUT) - 1) gives 1 - exp(-v/nUT) falling at GAIN I0/|nUT|
    rate = GAIN * current / abs(slope)
    return -slope * math.log(1 - (1 - math.exp(-start / slope)) * math.exp(-rate * time))


@pytest.mark.parametrize("slope", [0.035, -0.035])
def test_reset_follows_its_exponential(tmp_path, slope):
    rows = run(tmp_path, SLOPE=slope)
    # csa_out lags Cf by the 12 ns rise, and the reset follows csa_out, so the decay is a little faster
    for time, out, _, _ in rows[5:]:
        assert out == pytest.approx(reset_decay((time - 12) * 1e-9, STEP, 2e-9, slope), abs=0.5e-3)
    expected = 2e-9 * (math.exp(rows[5][1] / abs(slope)) - 1) if slope > 0 else 2e-9 * (1 - math.exp(-rows[5][1] / -slope))
    assert rows[5][2] == pytest.approx(expected, rel=0.02)


def test_exponential_reset_is_faster_than_a_saturating_one(tmp_path):
    rising = run(tmp_path, SLOPE=0.035)
    saturating = run(tmp_path, SLOPE=-0.035)
    assert rising[10][1] < 0.5 * saturating[10][1]


def test_large_slope_keeps_a_linear_reset(tmp_path):
    decay = 20e-6
    rows = run(tmp_path, SLOPE=1e3, CURRENT=1e3 / (GAIN * decay))
    for time, out, _, _ in rows[5:]:
        assert out == pytest.approx(STEP * math.exp(-(time - 12) * 1e-9 / decay), rel=2e-3)


def test_follower_bias_limits_the_reset_and_its_copies(tmp_path):
    # 0.2 nA at rest, 336 copies, 2 uA of follower bias: a unit carries at most 2u/337
    current, ratio, follower = 0.2e-9, 336.0, 2e-6
    limit = follower / (1 + ratio) - current
    rows = run(tmp_path, CHARGE=40.0, CURRENT=current, SLOPE=0.035, FOLLOWER=follower, RATIO=ratio, CEILING=2.0)
    assert rows[1][2] == pytest.approx(limit, rel=1e-6)
    for _, _, flow, pole_zero in rows:
        assert flow <= limit * (1 + 1e-9)
        assert pole_zero == pytest.approx(ratio * flow, rel=1e-9)
    # saturated, csa_out falls at GAIN times the limit
    slope = (rows[1][1] - rows[3][1]) / 200e-9
    assert slope == pytest.approx(GAIN * limit, rel=0.01)


def test_clamp_takes_the_charge_above_its_level(tmp_path):
    rows = run(tmp_path, CURRENT=1e-15, CLAMP=0.05, CONDUCTANCE=1e-6)
    # Cf/G = 50 ns, so csa_out is at the clamp's level within a few hundred ns
    assert rows[5][1] == pytest.approx(0.05, abs=2e-3)
    assert rows[5][1] < STEP - 0.02


def test_leakage_stands_on_the_reset_without_a_servo(tmp_path):
    leakage = 5e-9
    rows = run(tmp_path, CHARGE=0.0, LEAKAGE=leakage, CURRENT=0.2e-9)
    # the run starts at its operating point
    for _, out, flow, _ in rows:
        assert out == pytest.approx(0.035 * math.log(1 + leakage / 0.2e-9), rel=1e-4)
        assert flow == pytest.approx(leakage, rel=1e-3)


def test_servo_takes_the_leakage(tmp_path):
    leakage = -5e-9
    rows = run(tmp_path, CHARGE=0.0, LEAKAGE=leakage, CURRENT=0.2e-9, RATE=0.4, SERVO=1e-12)
    for _, out, flow, _ in rows:
        assert abs(out) < 1e-6
        assert abs(flow) < 1e-12
    # a hit on top decays back to rest, with the servo still carrying the leakage
    served = run(tmp_path, LEAKAGE=leakage, CURRENT=0.2e-9, RATE=0.4, SERVO=1e-12, ROWS=400)
    assert served[0][1] > 0.05
    assert abs(served[-1][1]) < 2e-3


@pytest.mark.parametrize("leakage", [5e-9, -5e-9])
def test_servo_leaves_csa_out_at_its_offset(tmp_path, leakage):
    offset = 0.024
    rows = run(tmp_path, CHARGE=0.0, LEAKAGE=leakage, CURRENT=0.2e-9, RATE=50.0, SERVO=1e-15, OFFSET=offset,
               ROWS=200)
    standing = math.copysign(offset, leakage)
    for _, out, flow, _ in rows:
        assert out == pytest.approx(standing, abs=1e-6)
        assert flow == pytest.approx(0.2e-9 * (math.exp(standing / 0.035) - 1), rel=1e-4)
