"""Calibration, then the low-pass cutoff at the code found; one run for each mismatch sample."""

import sys

from channel_run import Setting, calibrate, lowpass_cutoff
from measure import MeasureError


def main():
    setting = Setting()
    found = calibrate(setting)
    print(f"code = {found['code']}")
    print(f"cal_cycles = {found['cycles']:.1f}")
    print(f"fc_mhz = {lowpass_cutoff(setting, found['code'], 'lowpass') / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cutoff: {error}")
