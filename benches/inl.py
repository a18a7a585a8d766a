"""Calibration, then one run for each charge from 0.5 to 8 fC at the code found."""

import sys

from channel_run import Setting, calibrate, hit, simulate, static_channel
from measure import MeasureError, figures, inl_percent, require

CHARGES_FC = [0.5, 1, 2, 4, 6, 8]


def main():
    setting = Setting()
    # the calibration run takes the largest charge after its own hold release
    found = calibrate(setting, charge=CHARGES_FC[-1] * 1e-15)
    code = found["code"]
    peaks = []
    for charge in CHARGES_FC:
        body = static_channel(setting, code, hit(charge * 1e-15, 1e-6)) + """
.control
tran 2n 3u
meas tran baseline avg v(out) from=0.8u to=1u
meas tran top max v(out) from=1u to=3u
.endc
"""
        baseline, top = require(figures(simulate(setting, f"inl_{charge:g}fc", body)), "baseline", "top")
        peaks.append(top - baseline)
    print(f"code = {code}")
    print(f"peak_8fc_mv = {peaks[-1] * 1e3:.2f}")
    print(f"released_8fc_mv = {found['released_peak'] * 1e3:.2f}")
    print(f"release_error_pct = {100 * abs(found['released_peak'] - peaks[-1]) / peaks[-1]:.3f}")
    print(f"inl_pct = {inl_percent(CHARGES_FC, peaks):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"inl: {error}")
