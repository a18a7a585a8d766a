"""The whole channel at one corner: power-up, calibration and hits, then static runs at the code found."""

import math
import sys

from channel_run import (CSA_OUT, RELEASE, ROOT, Setting, calibrate, hit, lowpass_response, simulate,
                         static_channel)
from measure import (ELECTRON, MeasureError, cutoff_hz, disturbance_rms, enc_electrons, figures,
                     inl_percent, peaking_db, read_table, require)
from stability import csa_loop

RELEASE_HIT = (RELEASE + 11.5e-6, 8e-15)
FUNCTION_HIT = (RELEASE + 15.5e-6, 4e-15)
CHARGES_FC = [0.5, 1, 2, 4, 6, 8]
MID_CODE = 16

# the pixel's own supply: the matrix rail of the other benches, then the pixel's grid and decoupling.
# 2 ohm a rail is the strap from the matrix's power ring to a pixel in the middle of its column,
# and 10 pF is the MIM decoupling that fits under the counter. the detector's far plate stays on
# the board's ground, so bounce on vss_pixel reaches the input as charge
PIXEL_SUPPLY = """
rgrid_vdd vdd vdd_pixel 2
rgrid_vss vss_pixel 0 2
cpixel vdd_pixel vss_pixel 10p
"""
# the counter starts at 0x7ffe, so its second hit toggles all sixteen bits
COUNTER_HITS = 4
COUNTER_WINDOW = (0.9e-6, 5e-6)


def charge_run(setting, code, charge, name=None, table=False):
    """Peak above the baseline and peaking time of one hit at 1 us; `table` writes out as name.txt."""
    name = name or f"charge_{charge:g}fc"
    pulse = f"set wr_singlescale\nset wr_vecnames\nwrdata {setting.folder / name}.txt v(out)" if table else ""
    body = static_channel(setting, code, hit(charge * 1e-15, 1e-6)) + f"""
.control
save v(out)
tran 2n 3u
meas tran baseline avg v(out) from=0.8u to=1u
meas tran top max v(out) from=1u to=3u
meas tran t_top max_at v(out) from=1u to=3u
{pulse}
.endc
"""
    baseline, top, t_top = require(figures(simulate(setting, name, body)), "baseline", "top", "t_top")
    return top - baseline, t_top - 1e-6


def output_noise(setting, code):
    body = static_channel(setting, code, "inoise in 0 dc 0 ac 1") + f"""
.control
noise v(out) inoise dec 20 1k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {setting.folder / 'noise_density.txt'} onoise_spectrum
setplot noise2
let noise_out = onoise_total
print noise_out
.endc
"""
    return require(figures(simulate(setting, "noise", body)), "noise_out")[0]


def supply_gains(setting, code):
    """Gains at 1 MHz from vdd to out and csa_out, and the shaper's own gain from csa_out to out."""
    body = static_channel(setting, code, "isignal in 0 dc 0 ac 0") + f"""
.control
alter vsupply acmag=1
ac lin 1 1meg 1meg
let channel_supply_gain = mag(v(out) / v(vdd))
let csa_supply_gain = mag(v({CSA_OUT}) / v(vdd))
print channel_supply_gain csa_supply_gain
alter vsupply acmag=0
alter isignal acmag=1
ac lin 1 1meg 1meg
let shaper_gain = mag(v(out) / v({CSA_OUT}))
print shaper_gain
.endc
"""
    return require(figures(simulate(setting, "supply", body)),
                   "channel_supply_gain", "csa_supply_gain", "shaper_gain")


def ground_gains(setting, code, detector):
    """Gains at 1 MHz from the pixel's rails, bouncing together against the board's ground, to out and
    csa_out. The detector's far plate returns to `detector`: the pixel's vss, or the board's ground (0).
    """
    bounce = "vbounce vss_pixel 0 dc 0 ac 1\nvlift vdd_pixel vdd dc 0 ac 1"
    body = static_channel(setting, code, bounce, vdd="vdd_pixel", vss="vss_pixel", detector=detector) + """
.control
ac lin 1 1meg 1meg
let channel_ground_gain = mag(v(out) / v(vss_pixel))
let csa_ground_gain = mag(v(xchannel.csa_out) / v(vss_pixel))
print channel_ground_gain csa_ground_gain
.endc
"""
    return require(figures(simulate(setting, f"ground_{'pixel' if detector != '0' else 'board'}", body)),
                   "channel_ground_gain", "csa_ground_gain")


def counter_output(setting, code, name, amplitude):
    table = setting.folder / f"{name}.txt"
    vdd = setting.vdd
    body = static_channel(setting, code, "", vdd="vdd_pixel", vss="vss_pixel") + PIXEL_SUPPLY + f"""
.include {ROOT / 'benches/counter.inc'}
vload load_s vss_pixel pwl(0 0 0.2u 0 0.2002u {vdd})
rload load_s load_b 50
vcount count_s vss_pixel pulse(0 {amplitude * vdd} 1u 0.2n 0.2n 20n 1u {COUNTER_HITS})
rcount count_s count 50
xcounter count load_b vdd_pixel vss_pixel pixel_counter
.control
save v(out)
tran 10n {COUNTER_WINDOW[1]}
wrdata {table} v(out)
.endc
"""
    simulate(setting, name, body)
    return read_table(table, 2)


def counter_disturbance(setting, code):
    """rms at out of the counter's ripple: the same static channel with the counter counting and idle."""
    active = counter_output(setting, code, "counter_active", 1)
    quiet = counter_output(setting, code, "counter_quiet", 0)
    return disturbance_rms(active, quiet, *COUNTER_WINDOW)


def main():
    setting = Setting()
    found = calibrate(setting, hits=[RELEASE_HIT, FUNCTION_HIT], sequence="sequence.txt")
    code = found["code"]
    (released_8fc, _), (peak_4fc, t_peak) = found["peaks"]
    print(f"code = {code}")
    print(f"cal_cycles = {found['cycles']:.1f}")
    print(f"crep_start_mv = {found['crep_start_mv']:.3f}")
    print(f"peak_mv = {peak_4fc * 1e3:.3f}")
    print(f"peaking_ns = {(t_peak - 1e-9) * 1e9:.1f}")
    print(f"power_mw = {found['power_w'] * 1e3:.4f}")

    frequencies, gains = lowpass_response(setting, code, "lowpass")
    print(f"fc_mhz = {cutoff_hz(frequencies, gains) / 1e6:.4f}")
    print(f"lowpass_peaking_db = {peaking_db(gains):.3f}")
    print(f"fc_raw_mhz = {cutoff_hz(*lowpass_response(setting, MID_CODE, 'lowpass_mid')) / 1e6:.4f}")
    _, t_raw = charge_run(setting, MID_CODE, 4, name="charge_4fc_mid")
    print(f"peaking_raw_ns = {(t_raw - 1e-9) * 1e9:.1f}")

    peaks = [charge_run(setting, code, charge, table=charge == 4)[0] for charge in CHARGES_FC]
    for charge, peak in zip(CHARGES_FC, peaks):
        print(f"gain_{charge:g}fc_mv_per_fc".replace(".", "p") + f" = {peak * 1e3 / charge:.4f}")
    print(f"inl_pct = {inl_percent(CHARGES_FC, peaks):.3f}")
    static_8fc = peaks[CHARGES_FC.index(8)]
    print(f"released_8fc_mv = {released_8fc * 1e3:.3f}")
    print(f"release_error_pct = {100 * abs(released_8fc - static_8fc) / static_8fc:.3f}")

    gain_1fc = peaks[CHARGES_FC.index(1)]
    noise_rms = output_noise(setting, code)
    quiet_e = enc_electrons(noise_rms, gain_1fc, 1e-15)
    ripple_rms = counter_disturbance(setting, code)
    ripple_e = ripple_rms / (gain_1fc / (1e-15 / ELECTRON))
    print(f"noise_uv = {noise_rms * 1e6:.2f}")
    print(f"enc_quiet_e = {quiet_e:.1f}")
    print(f"counter_uv = {ripple_rms * 1e6:.2f}")
    print(f"counter_e = {ripple_e:.1f}")
    print(f"enc_e = {math.hypot(quiet_e, ripple_e):.1f}")

    channel_supply, csa_supply, shaper = supply_gains(setting, code)
    print(f"csa_supply_gain = {csa_supply:.4f}")
    print(f"channel_supply_gain = {channel_supply:.4f}")
    print(f"channel_rejection_db = {20 * math.log10(shaper / channel_supply):.2f}")

    margin, crossover = csa_loop(setting, "calibrated", code, 0)
    print(f"csa_pm_deg = {margin:.2f}")
    print(f"csa_crossover_mhz = {crossover / 1e6:.3f}")

    for return_path, detector in (("pixel", "vss_pixel"), ("board", "0")):
        channel_ground, csa_ground = ground_gains(setting, code, detector)
        print(f"csa_vss_gain_{return_path} = {csa_ground:.4f}")
        print(f"channel_vss_gain_{return_path} = {channel_ground:.4f}")
        print(f"vss_rejection_{return_path}_db = {20 * math.log10(shaper / channel_ground):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"channel: {error}")
