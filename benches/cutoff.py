"""Calibration, then the low-pass cutoff at the code found and at mid code."""

import sys

from channel_run import HP, Setting, calibrate, simulate, static_channel
from measure import MeasureError, cutoff_hz, read_table


def lowpass_cutoff(setting, code, name):
    table = setting.folder / f"{name}.txt"
    body = static_channel(setting, code, "iac in 0 dc 0 ac 1") + f"""
.control
ac dec 40 10k 20meg
let lowpass = mag(v(out) / v({HP}))
wrdata {table} lowpass
.endc
"""
    simulate(setting, name, body)
    rows = read_table(table, 2)
    return cutoff_hz([row[0] for row in rows], [row[1] for row in rows])


def main():
    setting = Setting()
    found = calibrate(setting)
    print(f"code = {found['code']}")
    print(f"cal_cycles = {found['cycles']:.1f}")
    print(f"crep_start_mv = {found['crep_start_mv']:.3f}")
    print(f"fc_mhz = {lowpass_cutoff(setting, found['code'], 'cutoff_ac') / 1e6:.4f}")
    print(f"fc_raw_mhz = {lowpass_cutoff(setting, 16, 'cutoff_mid') / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cutoff: {error}")
