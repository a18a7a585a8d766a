"""The channel's calibration run and its static-code runs, for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, code_from_levels, figures, require

ROOT = Path.cwd()
LEVELS = ["spice/shaper.sp", "spice/replica.sp", "spice/core.sp", "spice/channel.sp", "benches/sources.inc"]
CHANNEL = ("xchannel in out vmid iref clk rst_n done code4 code3 code2 code1 code0 clk_l rst_l cmp_l done_l "
           "hold_l compare_l strobe_l rep_reset_l chop_l c4_l c3_l c2_l c1_l c0_l vdd 0 channel")
HP = "xchannel.xcore.xshaper.hp"
PLATE_A = "xchannel.xcore.xreplica.plate_a"
PLATE_B = "xchannel.plate_b"
RELEASE = 6e-6
PERIOD = 100e-9
# done rises 97.5 periods after the release at every corner, since the logic counts clocks;
# the code is read 5.5 periods later and the hit comes 17.5 periods after done
CALIBRATED = RELEASE + 10.4e-6
HIT = RELEASE + 11.5e-6
FAILED = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*singular matrix|.*simulation interrupted|.*no such vector)")


class Setting:
    def __init__(self):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]


def simulate(setting, name, body):
    """Run one deck in the signoff folder; any ngspice failure raises."""
    includes = "".join(f".include {ROOT / level}\n" for level in LEVELS)
    deck = setting.folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {setting.header}\n.include {setting.netlist}\n{includes}"
                    f".options method=gear reltol=1e-4\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True,
                            text=True, timeout=1500)
    log = result.stdout + result.stderr
    (setting.folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"{name}: ngspice failed at {setting.corner}, see {setting.folder / name}.log")
    return log


def calibrate(setting, charge=None):
    """Power-up and a whole calibration with the logic under d_cosim; returns the code and its facts.

    With a charge, the run goes on past done and the charge arrives after the hold release, as in use.
    """
    logic = (ROOT / "benches/logic.inc").read_text().replace("$ROOT", str(ROOT))
    strobes = "\n".join(
        f"meas tran rise{k} when v(xchannel.rep_reset)={setting.vdd / 2} fall={k}\n"
        f"meas tran crep{k} find crep at=$&rise{k}" for k in range(1, 6))
    stop = CALIBRATED
    released = ""
    if charge is not None:
        stop = HIT + 2e-6
        released = (f"meas tran release_baseline avg v(out) from={HIT - 0.3e-6} to={HIT}\n"
                    f"meas tran release_top max v(out) from={HIT} to={stop}")
    body = f"""
.param powered=0 clocked=1 t_release={RELEASE}
{logic}
{CHANNEL}
cdetector in 0 2p
cload out 0 100f
{hit(charge, HIT) if charge is not None else ""}
.control
save v(out) v(done) v(rst_n) v(code4) v(code3) v(code2) v(code1) v(code0) v(xchannel.rep_reset) v({PLATE_A}) v({PLATE_B})
* the clock edges bound the time step; against 1 ns, a 10 ns print step moved no plate voltage at a strobe by more than 0.01 mV (tt)
tran 10n {stop}
let crep = v({PLATE_A}) - v({PLATE_B})
meas tran t_done when v(done)={setting.vdd / 2} rise=1
meas tran level4 find v(code4) at={CALIBRATED - 0.1e-6}
meas tran level3 find v(code3) at={CALIBRATED - 0.1e-6}
meas tran level2 find v(code2) at={CALIBRATED - 0.1e-6}
meas tran level1 find v(code1) at={CALIBRATED - 0.1e-6}
meas tran level0 find v(code0) at={CALIBRATED - 0.1e-6}
{strobes}
{released}
.endc
"""
    found = figures(simulate(setting, "calibration", body))
    t_done, *levels = require(found, "t_done", "level4", "level3", "level2", "level1", "level0")
    result = {
        "code": code_from_levels(levels, setting.vdd),
        "cycles": (t_done - RELEASE) / PERIOD,
        "crep_start_mv": 1000 * max(abs(value) for value in require(found, *(f"crep{k}" for k in range(1, 6)))),
    }
    if charge is not None:
        baseline, top = require(found, "release_baseline", "release_top")
        result["released_peak"] = top - baseline
    return result


def static_channel(setting, code, stimulus):
    """The channel held at a code through its buffers, with the clock stopped and the replica in reset."""
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    levels = "\n".join(f"vcode{bit} c{bit}_l 0 {value * setting.vdd}" for bit, value in zip((4, 3, 2, 1, 0), bits))
    return f"""
.param powered=1 clocked=0 t_release=1n
vhold hold_l 0 0
vcompare compare_l 0 0
vstrobe strobe_l 0 0
vrep_reset rep_reset_l 0 {setting.vdd}
vchop chop_l 0 0
vdone done_l 0 {setting.vdd}
{levels}
{CHANNEL}
cdetector in 0 2p
cload out 0 100f
{stimulus}
"""


def hit(charge, start):
    """Electrons collected at `in`: a 2 ns current pulse carrying `charge`."""
    current = charge / 1.5e-9
    return (f"idetector in 0 pwl(0 0 {start} 0 {start + 0.5e-9} {current} {start + 1.5e-9} {current} "
            f"{start + 2e-9} 0)")
