"""Trim search on the core's own .ac, then its supply rejection at 1 MHz at the code found."""

import math
import re
import sys
from pathlib import Path

from channel_run import Setting, simulate
from measure import MeasureError, cutoff_hz, figures, read_table, require

LEVELS = ["spice/csa.sp", "spice/ota.sp", "spice/bias.sp", "spice/dac.sp", "spice/divider.sp",
          "spice/comparator.sp", "spice/shaper.sp", "spice/replica.sp", "spice/core.sp", "benches/sources.inc"]
TARGET_HZ = 1.0e6


def core_at(setting, code):
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    levels = "\n".join(f"xbuffer_code{bit} code{bit} {'vdd' if value else '0'} vdd 0 sg13g2_buf_1"
                       for bit, value in zip((4, 3, 2, 1, 0), bits))
    return f"""
.param powered=1 clocked=0 clock_cycles=1 t_release=1n
* a shunt of 1e12 ohm on every node: without it gmin stepping met a singular matrix at ff_cold and
* code 1 before it converged. it moves the cutoff by a few ppm
.options rshunt=1e12

* core with its tuning, the replica in reset as after calibration
xcore csa_out pz out vmid itail v_hi v_lo v_int ib_buf rep_reset chop strobe plate_b vdd 0 core
xbias iref ib_csa ib_dac ib_buf vdd 0 bias
xdac ib_dac itail code4 code3 code2 code1 code0 vdd 0 dac
xdivider v_hi v_lo v_int v_thl vdd 0 divider
xcomparator plate_b v_thl compare cmp vdd 0 comparator
* its output latch is bistable with compare low; a defined start keeps the operating point regular
.nodeset v(cmp)=0
xbuffer_reset rep_reset vdd vdd 0 sg13g2_buf_1
xbuffer_chop chop 0 vdd 0 sg13g2_buf_1
xbuffer_strobe strobe 0 vdd 0 sg13g2_buf_1
xbuffer_compare compare 0 vdd 0 sg13g2_buf_2
{levels}
* ib_csa is loaded by the channel's own charge amplifier elsewhere; here by its bias diode
xcsa_diode ib_csa ib_csa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2

* the charge amplifier's follower drives csa_out. it has a quiet supply and bias of its own, so
* that only the core sees the ripple
vquiet vdd_quiet 0 {{vdd}}
iquiet 0 iref_quiet 10u
rquiet iref_quiet 0 10meg
xbias_quiet iref_quiet ib_csa_quiet ib_dac_quiet ib_buf_quiet vdd_quiet 0 bias
vdac_quiet ib_dac_quiet vdd_quiet 0
vbuf_quiet ib_buf_quiet vdd_quiet 0
xbuffer_hold hold 0 vdd_quiet 0 sg13g2_buf_1
xcsa in csa_out pz hold ib_csa_quiet vdd_quiet 0 csa
cdetector in 0 2p
isignal in 0 dc 0 ac 0
cload out 0 100f
"""


def cutoff_at(setting, code, cache):
    if code not in cache:
        table = setting.folder / f"psrr_code{code}.txt"
        body = core_at(setting, code) + f"""
.control
alter isignal acmag=1
ac dec 40 10k 20meg
let lowpass = mag(v(out) / v(pz))
wrdata {table} lowpass
.endc
"""
        simulate(setting, f"psrr_code{code}", body, LEVELS)
        rows = read_table(table, 2)
        cache[code] = cutoff_hz([row[0] for row in rows], [row[1] for row in rows])
    return cache[code]


def trim(setting):
    """The code whose low-pass cutoff is nearest the target; the cutoff rises with the code."""
    cache = {}
    low, high = 0, 31
    while low < high:
        middle = (low + high) // 2
        if cutoff_at(setting, middle, cache) < TARGET_HZ:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code <= 31]
    best = min(candidates, key=lambda code: abs(math.log(cutoff_at(setting, code, cache) / TARGET_HZ)))
    return best, cache[best]


def rejection(setting, code):
    body = core_at(setting, code) + """
.control
alter vsupply acmag=1
ac lin 1 1meg 1meg
let supply_gain = mag(v(out) / v(vdd))
print supply_gain
alter vsupply acmag=0
alter isignal acmag=1
ac lin 1 1meg 1meg
let signal_gain = mag(v(out) / v(csa_out))
print signal_gain
.endc
"""
    return require(figures(simulate(setting, "psrr_rejection", body, LEVELS)), "signal_gain", "supply_gain")


def tails(setting):
    """(kind, device names) of every ota's tails along the row, the replica's last, from the core's
    drawn or schematic netlist; kind is att or core by the pair that the tail feeds"""
    text = Path(setting.netlist).read_text()
    body = re.search(r"(?ims)^\s*\.subckt\s+core\s.*?^\s*\.ends", text)
    devices = []
    for line in (body[0].splitlines() if body else []):
        # a node split by wire resistance keeps its net's name before the double underscore
        parts = line.split()
        if len(parts) > 5 and parts[5] == "sg13_lv_nmos":
            devices.append(([part.split("__")[0] for part in parts[1:5]], parts))
    if not devices:
        units = [f"xshaper.xota{section}_{unit}" for section in range(3) for unit in (1, 2)] + ["xreplica.xota3"]
        return [(kind, [f"xcore.{unit}.xtail_{kind}"]) for kind in ("att", "core") for unit in units]

    drains = {}
    for nets, parts in devices:
        if nets[1:3] == ["itail", "vss"] and nets[0] != "itail" and "w=8u" in parts and "l=4u" in parts:
            drains.setdefault(nets[0], []).append(f"xcore.{parts[0].lower()}")
    found = []
    for drain, names in drains.items():
        pairs = [parts for nets, parts in devices if nets[2] == drain and nets[1] != "itail"]
        kind = "att" if any("l=2u" in parts for parts in pairs) else "core"
        position = re.match(r"net_(\d+)_(\d+)_", drain)
        x = float(f"{position[1]}.{position[2]}") if position else math.inf
        found.append((kind, x, names))
    return [(kind, names) for kind, x, names in sorted(found)]


def tail_currents(setting, code):
    """each tail's drain current at the trim code"""
    groups = tails(setting)
    lines = []
    for k, (_, devices) in enumerate(groups):
        total = " + ".join(f"@n.{device}.nsg13_lv_nmos[ids]" for device in devices)
        lines.append(f"let tail_{k} = ({total}) * 1e6\nprint tail_{k}")
    body = core_at(setting, code) + ".control\nop\n" + "\n".join(lines) + "\n.endc\n"
    found = figures(simulate(setting, "psrr_tails", body, LEVELS))
    return [(kind, found[f"tail_{k}"]) for k, (kind, _) in enumerate(groups)]


def main():
    setting = Setting()
    code, cutoff = trim(setting)
    signal_gain, supply_gain = rejection(setting, code)
    currents = tail_currents(setting, code)
    for kind in ("att", "core"):
        values = [current for one, current in currents if one == kind]
        for k, current in enumerate(values):
            print(f"tail_{kind}_{k}_ua = {current:.3f}")
        print(f"tail_{kind}_spread_pct = {100 * (max(values) - min(values)) / (sum(values) / len(values)):.2f}")
    print(f"code = {code}")
    print(f"fc_mhz = {cutoff / 1e6:.4f}")
    print(f"signal_gain = {signal_gain:.4f}")
    print(f"supply_gain = {supply_gain:.6f}")
    print(f"rejection_db = {20 * math.log10(signal_gain / supply_gain):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"psrr: {error}")
