"""Calibration, then the low-pass cutoff at the code found; one run for each mismatch sample."""

import math
import sys

from channel_run import Setting, calibrate, lowpass_cutoff
from measure import MeasureError
from model import shaper_characterisation

FIXED_CODE = 16


def main():
    setting = Setting()
    found = calibrate(setting)
    print(f"code = {found['code']}")
    print(f"cal_cycles = {found['cycles']:.1f}")
    print(f"fc_mhz = {lowpass_cutoff(setting, found['code'], 'lowpass') / 1e6:.4f}")

    # the sections and the replica at one fixed code, whose spread over the samples the model's
    # mismatch record draws from
    fixed = shaper_characterisation(setting, FIXED_CODE)
    print(f"fixed_f0_mhz = {fixed['omega0'] / (2 * math.pi) / 1e6:.5f}")
    print(f"fixed_quality = {fixed['quality']:.5f}")
    print(f"fixed_tau_hp_ns = {fixed['tau_hp'] * 1e9:.3f}")
    print(f"fixed_replica_ratio = {fixed['integrated'] / fixed['step']:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"cutoff: {error}")
