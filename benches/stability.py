"""Loop gains of the feedback amplifiers: the charge amplifier inside the static channel with the
core as its load, then the leakage servo and the shaper's otas on their own."""

import re
import sys
from pathlib import Path

from channel_run import CHANNEL, LEVELS, ROOT, Setting, simulate, static_channel
from measure import MeasureError, double_injection, figures, phase_margin, read_table, require

MID_CODE = 16
SWEEP = "dec 30 100k 1g"
# where the held channel's operating point fails, it is taken as the end of a 40 us transient with
# every source at its level: at ff_hot gmin and source stepping found none, and ngspice's own
# transient fallback stopped on a time step too small. at ss_cold, where both converge, the
# transient's end gave 0.5 deg more than the operating point
TRANSIENT_OPERATING_POINT = "optran 0 0 0 50n 40u 0"


def subcircuit(text, name):
    """One .subckt of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if len(found) != 1:
        raise MeasureError(f"expected one subcircuit {name}, found {len(found)}")
    return found[0]


def replace_once(pattern, replacement, text, what):
    result, count = re.subn(pattern, replacement, text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise MeasureError(f"expected one {what}, found {count}")
    return result


def cut_channel(setting):
    """The channel with the charge amplifier's output brought out apart from the net that it drives.

    csa_cut's follower is the amplifier's side and csa_out the side of the feedback, the clamp and
    the core, so that a source between them injects at the loop's cut.
    """
    csa = subcircuit(Path(setting.netlist).read_text(), "csa")
    csa = replace_once(r"^\.subckt\s+csa\s+(.*)$", r".subckt csa_cut \1 follower", csa, "csa header")
    csa = replace_once(r"^(x\S*\s+\S+\s+)csa_out(\s+(?:\S+\s+){4}csa_amplifier\s*)$", r"\1follower\2", csa,
                       "csa_amplifier instance with csa_out as its output")
    channel = subcircuit((ROOT / "spice/channel.sp").read_text(), "channel")
    channel = replace_once(r"^\.subckt\s+channel\s+(.*)$", r".subckt channel_cut \1 follower csa_out", channel,
                           "channel header")
    channel = replace_once(r"^(x\S*(?:\s+\S+){7})\s+csa\s*$", r"\1 follower csa_cut", channel,
                           "csa instance with seven nodes")
    return f"{csa}\n{channel}\n"


def csa_loop(setting, name, code, hold, transient=False):
    """Phase margin and crossover of the charge amplifier's loop in the static channel, cut at its
    follower, at one code with hold low or high. The core is whatever signoff's netlist holds: its
    extraction under a sign-off run. `transient` takes the operating point from a transient.
    """
    levels = setting.folder / "channel_cut.sp"
    levels.write_text(cut_channel(setting))
    body = static_channel(setting, code, "", controls={"hold_l": hold * setting.vdd})
    whole = CHANNEL.format(vdd="vdd", vss="0")
    if whole not in body:
        raise MeasureError("the static channel has no channel instance to cut")
    body = body.replace(whole, whole[:-len(" channel")] + " cut_amplifier cut_load channel_cut")
    voltage_table = setting.folder / f"loop_{name}_voltage.txt"
    current_table = setting.folder / f"loop_{name}_current.txt"
    # the block loops' shunt, 1e12 ohm on every node, which moves the servos' integrator nodes by picoamps
    body += f"""
.options rshunt=1e12
vinject cut_load cut_amplifier dc 0 ac 1
iinject 0 cut_load dc 0 ac 0
.control
{TRANSIENT_OPERATING_POINT if transient else ""}
set wr_singlescale
save v(cut_amplifier) v(cut_load) i(vinject)
ac {SWEEP}
let ratio = -v(cut_amplifier) / v(cut_load)
wrdata {voltage_table} real(ratio) imag(ratio)
alter vinject acmag=0
alter iinject acmag=1
ac {SWEEP}
let ratio = i(vinject) / (1 - i(vinject))
wrdata {current_table} real(ratio) imag(ratio)
.endc
"""
    simulate(setting, f"csa_loop_{name}", body, levels=LEVELS + [str(levels)])
    voltage = read_table(voltage_table, 3)
    current = read_table(current_table, 3)
    if [row[0] for row in voltage] != [row[0] for row in current]:
        raise MeasureError(f"loop {name}: the two injections ran at different frequencies")
    loop = double_injection([complex(row[1], row[2]) for row in voltage],
                            [complex(row[1], row[2]) for row in current])
    return phase_margin([row[0] for row in voltage], loop)


def block_loops(setting):
    """The leakage servo's loop and the shaper's otas in unity gain, each with its own load."""
    body = (ROOT / "benches/block_loops.inc").read_text()
    return figures(simulate(setting, "block_loops", body, levels=[]))


def main():
    setting = Setting()
    margins = {"code0": csa_loop(setting, "code0", 0, 0), "code31": csa_loop(setting, "code31", 31, 0)}
    try:
        margins["held"] = csa_loop(setting, "held", MID_CODE, 1)
        print("csa_held_transient_op = 0")
    except MeasureError:
        margins["held"] = csa_loop(setting, "held", MID_CODE, 1, transient=True)
        print("csa_held_transient_op = 1")
    for name, (margin, crossover) in margins.items():
        print(f"csa_pm_{name}_deg = {margin:.2f}")
        print(f"csa_crossover_{name}_mhz = {crossover / 1e6:.3f}")
    print(f"csa_pm_deg = {min(margins['code0'][0], margins['code31'][0]):.2f}")
    print(f"csa_channel_pm_deg = {min(margin for margin, _ in margins.values()):.2f}")

    found = block_loops(setting)
    names = ["servo_none_peak_db", "servo_none_crossover_hz", "servo_none_pm_deg",
             "servo_out_peak_db", "servo_out_crossover_hz", "servo_out_pm_deg",
             "servo_into_peak_db", "servo_into_crossover_hz", "servo_into_pm_deg", "servo_pm_deg",
             "ota_pm_deg", "ota_pm_code0_deg", "ota_pm_code31_deg",
             "lowpass_fc_code0_mhz", "lowpass_peaking_code0_db", "lowpass_fc_code31_mhz", "lowpass_peaking_code31_db"]
    for name, value in zip(names, require(found, *names)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stability: {error}")
