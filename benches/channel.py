#!/usr/bin/env python3
"""Channel bench: calibration with the controller acting, a 1 kHz tone after done, then .ac and .noise
with the code that was found. Run by signoff as a command bench, at the corner it sets."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mairo.decks import (NUMBER, BenchError, bench_main, check_operating_point, check_pins,  # noqa: E402
                         code_bits, environment, fill, found_code, includes, measured, node_sets, run, table)
from mairo.noise import input_referred  # noqa: E402
from mairo.settling import upper_cutoff  # noqa: E402
from mairo.spectrum import RecordError, amplitude, thd_db  # noqa: E402

TONE_START = 500e-6
TONE_HZ = 1e3
TONE_PERIODS = 2
STOP = 3.5e-3


def calibrate(env, folder):
    vddd = float(env["vddd"])
    deck = fill("channel/tone.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=vddd, start=TONE_START,
                stop=STOP, half=vddd / 2, window=STOP - TONE_PERIODS / TONE_HZ, state_at=TONE_START - 5e-6)
    log = run(folder, "tone", deck)
    done_at = measured(log, "tdone")
    if done_at > TONE_START:
        raise BenchError(f"done rose at {done_at * 1e6:.1f} us, after the tone started")
    code = found_code(log, vddd)
    data = table(folder / "tone.txt", 2)
    time, output, source = data[:, 0], data[:, 1], data[:, 3]
    try:
        thd = thd_db(time, output, TONE_HZ, TONE_PERIODS)
        gain = amplitude(time, output, TONE_HZ, TONE_PERIODS) / amplitude(time, source, TONE_HZ, TONE_PERIODS)
    except RecordError as error:
        raise BenchError(f"tone record: {error}") from None
    rest = measured(log, "rest_dm"), measured(log, "rest_cm")
    return code, done_at, thd, 20 * np.log10(gain), -measured(log, "idd"), rest


def small_signal(env, folder, code, rest):
    """.noise and .ac at the code found. The operating point must lie within 20 mV differential and
    50 mV common mode of the outputs' mean over the tone's last periods, so a false DC state fails."""
    node_sets(folder)
    deck = fill("channel/small.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=env["vddd"],
                **code_bits(env, code))
    log = run(folder, "small", deck)
    errors = check_operating_point(log, rest)
    check_pins(log)

    wide = table(folder / "wide.txt", 1)
    frequency, magnitude = wide[:, 0], np.hypot(wide[:, 1], wide[:, 2])
    reference = np.interp(np.log10(TONE_HZ), np.log10(frequency), magnitude)
    cutoff = upper_cutoff(frequency, magnitude, TONE_HZ)

    band = table(folder / "band.txt", 1)
    noise = table(folder / "noise.txt", 1)
    if not np.allclose(band[:, 0], noise[:, 0], rtol=1e-9):
        raise BenchError("the .ac and .noise grids differ")
    try:
        total = input_referred(noise[:, 0], noise[:, 1], np.hypot(band[:, 1], band[:, 2]), 300, 7500)
    except RecordError as error:
        raise BenchError(f"noise record: {error}") from None
    return 20 * np.log10(reference), cutoff / 1e3, total * 1e6, contributions(log, reference), errors


def contributions(log, gain):
    """Each element's integrated output noise, 300 Hz to 7.5 kHz, and the same over the 1 kHz gain.
    ngspice also lists each element's sources (name_flicker, name_thermal and so on), which are left out."""
    found = dict(re.findall(rf"(?m)^onoise_total_(\S+) = ({NUMBER})$", log))
    elements = [name for name in found if not any(name.startswith(other + "_") for other in found if other != name)]
    rows = sorted(((float(found[name]), name) for name in elements if float(found[name]) > 0), reverse=True)
    lines = [f"noise contributions of {len(rows)} elements, output uVrms and over the 1 kHz gain (log only):"]
    lines += [f"  {name:60s} {value * 1e6:10.4f} {value / gain * 1e6:10.4f}" for value, name in rows]
    return "\n".join(lines)


def main():
    env = environment()
    folder = Path(env["dir"])
    code, done_at, thd, tone_gain, idd, rest = calibrate(env, folder)
    gain, cutoff, noise, log, errors = small_signal(env, folder, code, rest)
    print(log)
    print(f"op_dm_error_mv = {errors[0] * 1e3:.3f}")
    print(f"op_cm_error_mv = {errors[1] * 1e3:.3f}")
    print(f"code = {code}")
    print(f"done_us = {done_at * 1e6:.3f}")
    print(f"tone_gain_db = {tone_gain:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"cutoff_khz = {cutoff:.4f}")
    print(f"thd_db = {thd:.2f}")
    print(f"noise_uvrms = {noise:.4f}")
    print(f"idd_ua = {idd * 1e6:.3f}")


if __name__ == "__main__":
    bench_main(main, "channel")
