"""The channel's calibration run and its static-code runs, for the command benches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from measure import MeasureError, code_from_levels, cutoff_hz, figures, read_table, require

ROOT = Path.cwd()
LEVELS = ["spice/shaper.sp", "spice/replica.sp", "spice/core.sp", "spice/channel.sp", "benches/sources.inc"]
CHANNEL = ("xchannel in out vmid iref clk rst_n done code4 code3 code2 code1 code0 clk_l rst_l cmp_l done_l "
           "hold_l compare_l strobe_l rep_reset_l chop_l c4_l c3_l c2_l c1_l c0_l {vdd} {vss} channel")
CSA_OUT = "xchannel.csa_out"
PLATE_B = "xchannel.plate_b"
# the power-up and calibration sequence as the datasheet shows it
SEQUENCE = ["v(vdd)", "v(rst_n)", "v(xchannel.rep_reset)", "v(xchannel.chop)", "v(xchannel.strobe)",
            f"v({PLATE_B})", "v(xchannel.v_thl)", "v(done)", "v(code4)", "v(code3)", "v(code2)", "v(code1)",
            "v(code0)"]
RELEASE = 6e-6
PERIOD = 100e-9
# done rises 97.5 periods after the release at every corner, since the logic counts clocks.
# the clock stops after 162 periods, the code is read 6.5 periods after done, and the hits
# come 17.5 and 57.5 periods after done
CLOCK_CYCLES = 162
CALIBRATED = RELEASE + 10.4e-6
POWER_WINDOW = (RELEASE + 10.5e-6, RELEASE + 11.4e-6)
FAILED = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*singular matrix|.*simulation interrupted|.*no such vector"
                    r"|.*mismatched xspice/co-simulator)")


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


def core_node(setting, core, path):
    """A node inside the core: hierarchical in its schematic, one flat name in its extracted netlist."""
    flat = path.replace(".", "_")
    if re.search(rf"(?m)\s{re.escape(flat)}\s", Path(setting.netlist).read_text()):
        return f"{core}.{flat}"
    return f"{core}.{path}"


def defined_subcircuits(path):
    text = Path(path).read_text()
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def simulate(setting, name, body, levels=LEVELS):
    """Run one deck in the signoff folder; any ngspice failure raises.

    A level file is left out when signoff's netlist already holds one of its subcircuits, as it
    does for a drawn block, whose extracted netlist must not be replaced by the schematic.
    """
    given = defined_subcircuits(setting.netlist)
    includes = "".join(f".include {ROOT / level}\n" for level in levels
                       if not defined_subcircuits(ROOT / level) & given)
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


def calibrate(setting, hits=(), sequence=None):
    """Power-up and a whole calibration with the logic under d_cosim; returns the code and its facts.

    `hits` are (time, charge) pairs after done; the run then goes on past them, the clock stopped,
    and returns each peak above its baseline and its peaking time, and the supply power before them.
    A `sequence` file name gets the SEQUENCE signals as a table on the print step.
    """
    # d_cosim only warns about a module that it can't load, and the run goes on without the logic.
    # ngspice lowercases the module's path, so the module is copied into the run folder and named
    # there without one
    module = ROOT / "build/cal_sar.vvp"
    if not module.is_file():
        raise MeasureError("build/cal_sar.vvp is missing: make rtl")
    shutil.copyfile(module, setting.folder / "cal_sar.vvp")
    logic = (ROOT / "benches/logic.inc").read_text()
    strobes = "\n".join(
        f"meas tran rise{k} when v(xchannel.rep_reset)={setting.vdd / 2} fall={k}\n"
        f"meas tran crep{k} find crep at=$&rise{k}" for k in range(1, 6))
    stop = CALIBRATED
    sources = []
    pulses = []
    for index, (start, charge) in enumerate(hits):
        stop = max(stop, start + 2e-6)
        sources.append(hit(charge, start, f"idetector{index}"))
        pulses.append(f"meas tran baseline{index} avg v(out) from={start - 0.3e-6} to={start}\n"
                      f"meas tran top{index} max v(out) from={start} to={start + 2e-6}\n"
                      f"meas tran t_top{index} max_at v(out) from={start} to={start + 2e-6}")
    power = ""
    if hits:
        power = (f"meas tran supply_current avg i(vsupply) from={POWER_WINDOW[0]} to={POWER_WINDOW[1]}\n"
                 f"meas tran supply_volts avg v(vdd) from={POWER_WINDOW[0]} to={POWER_WINDOW[1]}")
    table = ""
    if sequence:
        table = ("set wr_singlescale\nset wr_vecnames\n"
                 f"linearize {' '.join(SEQUENCE)}\nwrdata {setting.folder / sequence} {' '.join(SEQUENCE)}")
    newline = "\n"
    plate_a = core_node(setting, "xchannel.xcore", "xreplica.plate_a")
    body = f"""
.param powered=0 clocked=1 clock_cycles={CLOCK_CYCLES} t_release={RELEASE}
{logic}
{CHANNEL.format(vdd="vdd", vss="0")}
cdetector in 0 2p
cload out 0 100f
{newline.join(sources)}
.control
save v(out) {' '.join(SEQUENCE)} v({plate_a}) i(vsupply)
* the clock edges bound the time step; against 1 ns, a 10 ns print step moved no plate voltage at a strobe by more than 0.01 mV (tt)
tran 10n {stop}
let crep = v({plate_a}) - v({PLATE_B})
meas tran t_done when v(done)={setting.vdd / 2} rise=1
meas tran level4 find v(code4) at={CALIBRATED - 0.1e-6}
meas tran level3 find v(code3) at={CALIBRATED - 0.1e-6}
meas tran level2 find v(code2) at={CALIBRATED - 0.1e-6}
meas tran level1 find v(code1) at={CALIBRATED - 0.1e-6}
meas tran level0 find v(code0) at={CALIBRATED - 0.1e-6}
{strobes}
{power}
{newline.join(pulses)}
{table}
.endc
"""
    found = figures(simulate(setting, "calibration", body))
    t_done, *levels = require(found, "t_done", "level4", "level3", "level2", "level1", "level0")
    result = {
        "code": code_from_levels(levels, setting.vdd),
        "cycles": (t_done - RELEASE) / PERIOD,
        "crep_start_mv": 1000 * max(abs(value) for value in require(found, *(f"crep{k}" for k in range(1, 6)))),
        "peaks": [],
    }
    for index, (start, _) in enumerate(hits):
        baseline, top, t_top = require(found, f"baseline{index}", f"top{index}", f"t_top{index}")
        result["peaks"].append((top - baseline, t_top - start))
    if hits:
        current, volts = require(found, "supply_current", "supply_volts")
        result["power_w"] = -current * volts
    return result


def static_channel(setting, code, stimulus, vdd="vdd", vss="0", controls=None, detector="0"):
    """The channel held at a code through its buffers, with the clock stopped and the replica in reset.

    `controls` maps a logic net (rep_reset_l, chop_l, ...) to a source value of its own, such as a pwl.
    `detector` is the node that the detector's far plate returns to.
    """
    levels = {"hold": ("hold_l", 0), "compare": ("compare_l", 0), "strobe": ("strobe_l", 0),
              "rep_reset": ("rep_reset_l", setting.vdd), "chop": ("chop_l", 0), "done": ("done_l", setting.vdd)}
    for bit in (4, 3, 2, 1, 0):
        levels[f"code{bit}"] = (f"c{bit}_l", ((code >> bit) & 1) * setting.vdd)
    for net, level in (controls or {}).items():
        name = next(name for name, (known, _) in levels.items() if known == net)
        levels[name] = (net, level)
    sources = "\n".join(f"v{name} {net} {vss} {level}" for name, (net, level) in levels.items())
    return f"""
.param powered=1 clocked=0 clock_cycles=1 t_release=1n
{sources}
{CHANNEL.format(vdd=vdd, vss=vss)}
cdetector in {detector} 2p
cload out 0 100f
{stimulus}
"""


def hit(charge, start, name="idetector"):
    """Electrons collected at `in`: a 2 ns current pulse carrying `charge`."""
    current = charge / 1.5e-9
    return (f"{name} in 0 pwl(0 0 {start} 0 {start + 0.5e-9} {current} {start + 1.5e-9} {current} "
            f"{start + 2e-9} 0)")


def lowpass_response(setting, code, name):
    """Magnitude of out over hp on the static channel, as frequency and gain lists."""
    table = setting.folder / f"{name}.txt"
    body = static_channel(setting, code, "iac in 0 dc 0 ac 1") + f"""
.control
ac dec 40 10k 20meg
let lowpass = mag(v(out) / v(xchannel.pz))
wrdata {table} lowpass
.endc
"""
    simulate(setting, name, body)
    rows = read_table(table, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def lowpass_cutoff(setting, code, name):
    return cutoff_hz(*lowpass_response(setting, code, name))
