"""Parameter files of the channel model for the logic testbench, one for each calibration target."""

import math
import sys
from pathlib import Path

PERIOD = 100e-9
WINDOW = 16 * PERIOD
CODES = 32

# one ota unit at mid code, and the ratio from one code to the next
GM_MID = 26.5e-6
GM_RATIO = 1.027

# calibration path
C_REP = 6e-12
REPLICA_GAIN = 0.9
STEP = 0.04
THRESHOLD = 0.24
KICK = 4e-3

# shaper at 1 MHz with the mid-code gm, two units a section
C_OUT = 2 * GM_MID / (2 * math.pi * math.sqrt(2) * 1e6)

FIXED = {
    "time_step": 0.5e-9,
    "csa_gain": 1.9e13,
    "csa_rise": 12e-9,
    "csa_ceiling": 0.3,
    "reset_current": 1e3 / (1.9e13 * 110e-6),
    "reset_slope": 1e3,
    "follower_current": 0.0,
    "clamp_level": 0.3,
    "clamp_conductance": 0.0,
    "servo_rate": 0.0,
    "servo_current": 0.0,
    "servo_slope": 0.035,
    "servo_offset": 0.0,
    "pole_zero_ratio": 0.0,
    "shaper_units": 2,
    "c_hp": 2 * math.sqrt(2) * C_OUT,
    "c_hp_node": 0.3e-12,
    "c_lp1": 2 * C_OUT,
    "c_out": C_OUT,
    "lowpass_lag": 0.0,
    "c_rep": C_REP,
    "replica_gain": REPLICA_GAIN,
    "replica_gain_slope": 0.0,
    "replica_code": 16,
    "replica_offset": 1e-3,
    "divider_step": STEP,
    "divider_threshold": THRESHOLD,
    "comparator_kick": KICK,
    "comparator_offset": 0.0,
}

# the code, with its fraction, at which the integrated step reaches the threshold. each lies half
# a step from a code, so the search must end exactly at the code below it, or at the end of the range
TARGETS = {
    "logic_nominal": 14.5,
    "logic_below_range": -3.5,
    "logic_above_range": 34.5,
}


def gm_table(target):
    crossing = (THRESHOLD + KICK) * C_REP / (REPLICA_GAIN * STEP * WINDOW)
    return [crossing * GM_RATIO ** (code - target) for code in range(CODES)]


def write(folder, name, target):
    lines = [f"# calibration target at code {target}"]
    lines += [f"{key} {value:.6e}" for key, value in FIXED.items()]
    for code, gm in enumerate(gm_table(target)):
        lines += [f"gm_{code} {gm:.6e}", f"gm2_{code} {-0.04 * gm:.6e}", f"gm3_{code} {-0.8 * gm:.6e}"]
    path = Path(folder) / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent
    for name, target in TARGETS.items():
        write(folder, name, target)
