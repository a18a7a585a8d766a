"""cal_sar through the stock OpenROAD flow, timed at the slow and fast corners, and the reset test on the
routed netlist."""

import json
import os
import subprocess
import sys
from pathlib import Path

from logic import TESTS, reset_unknowns, simulate
from measure import MeasureError, figures, require

CORNERS = ("slow", "fast")
PERIOD_NS = 100.0
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
ROUTED = "results/ihp-sg13g2/cal_sar/base/6_final.v"


def worst_slacks(text):
    """Worst setup and hold slack over the corners of a timing log, in ns."""
    found = figures(text)
    worst = []
    for check in ("setup", "hold"):
        slacks = require(found, *[f"{check}_slack_ns_{corner}" for corner in CORNERS])
        # an unconstrained design reports an infinite slack, which must not pass
        if max(slacks) >= PERIOD_NS:
            raise MeasureError(f"{check} slack {max(slacks):g} ns is not below the clock period: nothing timed")
        worst.append(min(slacks))
    return tuple(worst)


def route_violations(metrics, antenna_nets):
    """Violations left by the detailed router, with the antenna nets of the final database."""
    count = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasureError(f"route metric {key} is missing or not a count: {value!r}")
        count += value
    if antenna_nets != int(antenna_nets) or antenna_nets < 0:
        raise MeasureError(f"antenna count {antenna_nets!r} is not a count")
    return count + int(antenna_nets)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("not started by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    logs = work / "logs/ihp-sg13g2/cal_sar/base"
    log = folder / "flow.log"

    with open(log, "w") as output:
        run = subprocess.run(["sh", "flow/run.sh", str(work)], stdout=output, stderr=subprocess.STDOUT)
    if run.returncode:
        raise MeasureError(f"the flow stopped with exit code {run.returncode}, see {log}")

    timing = (logs / "timing.log").read_text()
    setup, hold = worst_slacks(timing)
    found = figures(timing)
    antenna_nets, drv = require(found, "antenna_nets", "drv_violations")
    metrics = json.loads((logs / "5_2_route.json").read_text())
    violations = route_violations(metrics, antenna_nets)

    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    reset = simulate(folder, "reset_routed", [TESTS / "reset_tb.sv", work / ROUTED, cells / "sg13g2_stdcell.v",
                                              cells / "sg13g2_udp.v"])
    unknown_routed = reset_unknowns(reset)

    for corner in CORNERS:
        print(f"setup_slack_ns_{corner} = {found[f'setup_slack_ns_{corner}']:.4f}")
        print(f"hold_slack_ns_{corner} = {found[f'hold_slack_ns_{corner}']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"drv_violations = {drv:g}")
    print(f"unknown_outputs_routed = {unknown_routed}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
