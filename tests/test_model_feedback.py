import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_records  # noqa: E402

GAIN = 2e13
STEP = 0.08

# the charge amplifier alone on a 0.25 ns tick, 4 fC at 100 ns, then csa_out every 100 ns
TOP = """`timescale 1ns / 1ps
module feedback_top;
    logic tick = 1'b0;
    real collected_fc = 0.0, out, flow;
    always #0.125 tick = ~tick;
    charge_amplifier amplifier (
        .tick(tick), .time_step(0.25e-9), .collected_fc(collected_fc), .leakage(LEAKAGE), .hold(1'b0),
        .gain(GAIN), .rise(12e-9), .ceiling(0.5), .reset_current(CURRENT), .reset_slope(SLOPE),
        .clamp_level(CLAMP), .clamp_conductance(CONDUCTANCE), .servo_rate(RATE), .servo_current(SERVO),
        .servo_slope(0.035), .reset_flow(flow), .out(out));
    initial begin
        #100 collected_fc = 4.0;
        repeat (60) begin
            #100;
            $display("csa %.1f %.9e %.9e", $realtime - 100.0, out, flow);
        end
        $finish;
    end
endmodule
"""


def run(tmp_path, **settings):
    values = dict(LEAKAGE=0.0, GAIN=GAIN, CURRENT=2e-9, SLOPE=0.035, CLAMP=0.5, CONDUCTANCE=0.0, RATE=0.0,
                  SERVO=0.0)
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
    # dv/dt = -GAIN I0 (1 - exp(-v/nUT)) gives ln(exp(v/nUT) - 1) falling at GAIN I0/nUT
    return slope * math.log(1 + (math.exp(start / slope) - 1) * math.exp(-GAIN * current * time / slope))


def test_reset_saturates_at_its_current(tmp_path):
    rows = run(tmp_path)
    # csa_out lags Cf by the 12 ns rise
    for time, out, _ in rows[5:]:
        assert out == pytest.approx(reset_decay((time - 12) * 1e-9, STEP, 2e-9, 0.035), abs=0.1e-3)
    assert rows[5][2] == pytest.approx(2e-9 * (1 - math.exp(-rows[5][1] / 0.035)), rel=0.02)


def test_large_slope_keeps_a_linear_reset(tmp_path):
    decay = 20e-6
    rows = run(tmp_path, SLOPE=1e3, CURRENT=1e3 / (GAIN * decay))
    for time, out, _ in rows[5:]:
        assert out == pytest.approx(STEP * math.exp(-time * 1e-9 / decay), rel=1e-3)


def test_clamp_takes_the_charge_above_its_level(tmp_path):
    rows = run(tmp_path, CURRENT=1e-15, CLAMP=0.05, CONDUCTANCE=1e-6)
    # Cf/G = 50 ns, so csa_out is at the clamp's level within a few hundred ns
    assert rows[5][1] == pytest.approx(0.05, abs=2e-3)
    assert rows[5][1] < STEP - 0.02


def test_servo_takes_the_leakage(tmp_path):
    leakage = 5e-9
    free = run(tmp_path, LEAKAGE=leakage, CURRENT=1e-8)
    served = run(tmp_path, LEAKAGE=leakage, CURRENT=1e-8, RATE=2e6, SERVO=1e-12)
    # without the servo the reset carries the leakage at a standing bias, with it the bias falls
    assert served[-1][2] < 0.5 * free[-1][2]
    assert 0 < served[-1][2]
