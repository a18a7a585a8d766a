"""cal_sar's testbench around the channel model, and its reset test on the RTL and on the flow's netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, figures, require
from model_records import model_sources

ROOT = Path.cwd()
TESTS = ROOT / "tests/logic"
NETLIST = "results/ihp-sg13g2/cal_sar/base/1_2_yosys.v"
FAILED = re.compile(r"(?m)^\s*(FATAL|ERROR|VVP error)")


def count(log, name):
    """A count that a testbench printed; a testbench that stopped on an error fails."""
    if FAILED.search(log):
        raise MeasureError(f"the testbench stopped on an error before printing {name}")
    value = require(figures(log), name)[0]
    if value != int(value) or value < 0:
        raise MeasureError(f"{name} = {value:g} is not a count")
    return int(value)


def reset_unknowns(log):
    """Unknown outputs that the reset test found, which must have sampled the outputs at all."""
    if count(log, "samples") == 0:
        raise MeasureError("the reset test sampled no outputs")
    return count(log, "unknown_outputs")


def simulate(folder, name, sources):
    """Compile with Icarus and run from the project's root, where the testbench finds its cases."""
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise MeasureError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode:
        raise MeasureError(f"{name} stopped with exit code {run.returncode}, see {folder / name}.log")
    return log


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("not started by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

    bench = simulate(folder, "logic_tb", [TESTS / "logic_tb.sv", TESTS / "sequence_check.sv", *model_sources()])
    failures = count(bench, "failures")

    reset = simulate(folder, "reset_rtl", [TESTS / "reset_tb.sv", ROOT / "rtl/cal_sar.sv"])
    unknown_rtl = reset_unknowns(reset)

    # the flow's own synthesis, then the same reset test on its netlist with the kit's cell models
    work = folder / "orfs"
    with open(folder / "synth.log", "w") as output:
        synthesis = subprocess.run(["sh", "flow/run.sh", str(work), "synth"], stdout=output, stderr=subprocess.STDOUT)
    if synthesis.returncode:
        raise MeasureError(f"synthesis stopped with exit code {synthesis.returncode}, see {folder / 'synth.log'}")
    reset = simulate(folder, "reset_netlist", [TESTS / "reset_tb.sv", work / NETLIST, cells / "sg13g2_stdcell.v",
                                               cells / "sg13g2_udp.v"])
    unknown_netlist = reset_unknowns(reset)

    print(f"failures = {failures}")
    print(f"unknown_outputs_rtl = {unknown_rtl}")
    print(f"unknown_outputs_netlist = {unknown_netlist}")
    print(f"unknown_outputs = {unknown_rtl + unknown_netlist}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
