#!/usr/bin/env python3
"""LFP bench: the channel's calibration with the controller acting, then the LFP setting from the
calibrated state with the code held: .ac and .noise from 1 Hz, a 100 Hz tone, and a setting change
each way while the channel runs. Run by signoff as a command bench, at the corner it sets."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mairo.decks import (NUMBER, BenchError, bench_main, check_operating_point, check_pins,  # noqa: E402
                         code_bits, environment, fill, found_code, includes, measured, node_sets, run, table)
from mairo.noise import input_referred  # noqa: E402
from mairo.settling import settling_time, upper_cutoff  # noqa: E402
from mairo.spectrum import RecordError, amplitude, thd_db  # noqa: E402

# the channel bench's tone start, so the state is the one its small-signal deck starts from
CALIBRATED = 500e-6
TONE_HZ = 100
TONE_PERIODS = 2
TONE_LEAD = 5e-3
TONE_STEP = 5e-6
BAND = (1, 2000)

# each setting held for 1.5 ms, longer than the 1 ms limit, so a run that never settles fails
SWITCH_AT = 50e-6
SWITCH_WINDOW = 1.5e-3
SWITCH_EDGE = 20e-9
SWITCH_STEP = 1e-6


def calibrate(env, folder):
    """The channel's calibration transient stopped before its tone: the code, node sets from 5 us
    before the tone, and the outputs' mean over the last 20 us."""
    vddd = float(env["vddd"])
    deck = fill("channel/tone.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=vddd,
                start=CALIBRATED, stop=CALIBRATED - 4e-6, half=vddd / 2, window=CALIBRATED - 24e-6,
                state_at=CALIBRATED - 5e-6)
    log = run(folder, "calibrate", deck)
    done_at = measured(log, "tdone")
    if done_at > CALIBRATED - 24e-6:
        raise BenchError(f"done rose at {done_at * 1e6:.1f} us, too late for the calibration")
    node_sets(folder)
    return found_code(log, vddd), done_at, (measured(log, "rest_dm"), measured(log, "rest_cm"))


def joined(low, high):
    """Two sweeps that meet at one frequency, as one grid."""
    if not np.isclose(low[-1, 0], high[0, 0], rtol=1e-6):
        raise BenchError(f"the sweeps meet at {low[-1, 0]:g} and {high[0, 0]:g} Hz")
    return np.vstack([low, high[1:]])


def small_signal(env, folder, code, rest):
    deck = fill("lfp/small.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=env["vddd"],
                **code_bits(env, code))
    log = run(folder, "small", deck)
    errors = check_operating_point(log, rest)
    check_pins(log)

    wide = table(folder / "wide.txt", 1)
    frequency, magnitude = wide[:, 0], np.hypot(wide[:, 1], wide[:, 2])
    gain = np.interp(np.log10(TONE_HZ), np.log10(frequency), magnitude)
    cutoff = upper_cutoff(frequency, magnitude, TONE_HZ)

    band = joined(table(folder / "band_low.txt", 1), table(folder / "band_high.txt", 1))
    noise = joined(table(folder / "noise_low.txt", 1), table(folder / "noise_high.txt", 1))
    if band.shape[0] != noise.shape[0] or not np.allclose(band[:, 0], noise[:, 0], rtol=1e-9):
        raise BenchError("the .ac and .noise grids differ")
    total = input_referred(noise[:, 0], noise[:, 1], np.hypot(band[:, 1], band[:, 2]), *BAND)
    return 20 * np.log10(gain), cutoff / 1e3, total * 1e6, contributions(log, gain), errors


def contributions(log, gain):
    """Each element's output noise over the band, the two sweeps' integrals added in power, and the
    same over the 100 Hz gain. ngspice also lists each element's sources (name_flicker and so on), which are left out."""
    found = {}
    for name, value in re.findall(rf"(?m)^onoise_total_(\S+) = ({NUMBER})$", log):
        found[name] = np.hypot(found.get(name, 0.0), float(value))
    elements = [name for name in found if not any(name.startswith(other + "_") for other in found if other != name)]
    rows = sorted(((found[name], name) for name in elements if found[name] > 0), reverse=True)
    total = np.sqrt(sum(value ** 2 for value, _ in rows)) or 1
    lines = ["largest noise contributions, 1 Hz to 2 kHz, output uVrms, over the 100 Hz gain, share of power (log only):"]
    lines += [f"  {name:60s} {value * 1e6:10.4f} {value / gain * 1e6:10.4f} {100 * (value / total) ** 2:6.2f} %"
              for value, name in rows[:25]]
    return "\n".join(lines)


def tone(env, folder, code):
    stop = TONE_LEAD + TONE_PERIODS / TONE_HZ
    deck = fill("lfp/tone.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=env["vddd"],
                step=TONE_STEP, stop=stop, **code_bits(env, code))
    run(folder, "tone", deck)
    data = table(folder / "tone.txt", 2)
    time, output, source = data[:, 0], data[:, 1], data[:, 3]
    gain = amplitude(time, output, TONE_HZ, TONE_PERIODS) / amplitude(time, source, TONE_HZ, TONE_PERIODS)
    return thd_db(time, output, TONE_HZ, TONE_PERIODS), 20 * np.log10(gain)


def switch(env, folder, code):
    """Settling after the setting changes to LFP and back, each against the rest before the first change,
    and the largest differential and common-mode departures from that rest."""
    rise, fall = SWITCH_AT, SWITCH_AT + SWITCH_WINDOW
    stop = fall + SWITCH_WINDOW
    deck = fill("lfp/switch.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=env["vddd"],
                rise=rise, rise_end=rise + SWITCH_EDGE, fall=fall, fall_end=fall + SWITCH_EDGE, step=SWITCH_STEP,
                stop=stop, **code_bits(env, code))
    run(folder, "switch", deck)
    data = table(folder / "switch.txt", 3)
    time, positive, negative, setting = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    supply = float(env["vdd"])
    held = ((time > rise + 5e-6) & (time < fall), time > fall + 5e-6)
    if np.any(setting[held[0]] < 0.9 * supply) or np.any(setting[held[1]] > 0.1 * supply):
        raise BenchError("the filter's lfp gate line did not follow the setting")
    before = time < rise
    if np.count_nonzero(before) < 2:
        raise BenchError("the record holds no rest before the first change")
    rest = (np.mean(positive[before] - negative[before]), np.mean((positive[before] + negative[before]) / 2))
    to_lfp = settling_time(time, positive, negative, rest, rise, fall)
    to_spike = settling_time(time, positive, negative, rest, fall, stop)
    after = time >= rise
    peak = (np.max(np.abs(positive[after] - negative[after] - rest[0])),
            np.max(np.abs((positive[after] + negative[after]) / 2 - rest[1])))
    return to_lfp, to_spike, peak


def main():
    env = environment()
    folder = Path(env["dir"])
    code, done_at, rest = calibrate(env, folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        small = pool.submit(small_signal, env, folder, code, rest)
        held = [pool.submit(work, env, folder, code) for work in (tone, switch)]
        gain, cutoff, noise, log, errors = small.result()
        (thd, tone_gain), (to_lfp, to_spike, peak) = (job.result() for job in held)
    print(log)
    print(f"op_dm_error_mv = {errors[0] * 1e3:.3f}")
    print(f"op_cm_error_mv = {errors[1] * 1e3:.3f}")
    print(f"code = {code}")
    print(f"done_us = {done_at * 1e6:.3f}")
    print(f"lfp_tone_gain_db = {tone_gain:.4f}")
    print(f"lfp_switch_to_lfp_us = {to_lfp * 1e6:.2f}")
    print(f"lfp_switch_to_spike_us = {to_spike * 1e6:.2f}")
    print(f"lfp_switch_peak_dm_mv = {peak[0] * 1e3:.3f}")
    print(f"lfp_switch_peak_cm_mv = {peak[1] * 1e3:.3f}")
    print(f"lfp_gain_db = {gain:.4f}")
    print(f"lfp_cutoff_khz = {cutoff:.4f}")
    print(f"lfp_noise_uvrms = {noise:.4f}")
    print(f"lfp_thd_db = {thd:.2f}")
    print(f"lfp_switch_us = {max(to_lfp, to_spike) * 1e6:.2f}")


if __name__ == "__main__":
    bench_main(main, "lfp")
