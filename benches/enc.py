"""Calibration, then output noise from .noise over the charge gain of a 1 fC hit."""

import sys

from channel_run import Setting, calibrate, hit, simulate, static_channel
from measure import MeasureError, enc_electrons, figures, require

CHARGE = 1e-15


def main():
    setting = Setting()
    code = calibrate(setting)["code"]

    noise = static_channel(setting, code, "inoise in 0 dc 0 ac 1") + """
.control
noise v(out) inoise dec 20 1k 100meg
setplot noise2
let noise_out = onoise_total
print noise_out
.endc
"""
    noise_rms = require(figures(simulate(setting, "enc_noise", noise)), "noise_out")[0]

    pulse = static_channel(setting, code, hit(CHARGE, 1e-6)) + """
.control
tran 2n 3u
meas tran baseline avg v(out) from=0.8u to=1u
meas tran top max v(out) from=1u to=3u
.endc
"""
    baseline, top = require(figures(simulate(setting, "enc_gain", pulse)), "baseline", "top")
    print(f"code = {code}")
    print(f"noise_uv = {noise_rms * 1e6:.2f}")
    print(f"gain_mv_per_fc = {(top - baseline) * 1e3 / (CHARGE * 1e15):.3f}")
    print(f"enc_e = {enc_electrons(noise_rms, top - baseline, CHARGE):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"enc: {error}")
