#!/usr/bin/env python3
"""LFP bench: the channel's calibration with the controller acting, then the LFP setting from the
calibrated state with the code held: .ac and .noise from 1 Hz, a 100 Hz tone, and a setting change
each way under that tone. Run by signoff as a command bench, at the corner it sets."""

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
from mairo.settling import upper_cutoff, worst_change  # noqa: E402
from mairo.spectrum import amplitude, thd_db  # noqa: E402

# the channel bench's tone start, so the state is the one its small-signal deck starts from
CALIBRATED = 500e-6
TONE_HZ = 100
TONE_PERIODS = 2
TONE_LEAD = 5e-3
TONE_STEP = 5e-6
BAND = (1, 2000)

# The setting changes at the first output peak of the tone, once in each direction, and each change
# run is compared with a run held in its target setting from the same state. The tone deck is the
# run held in LFP. The window is longer than the 1 ms limit, so a run that never settles fails.
SWITCH_BAND = 0.02
SWITCH_WINDOW = 1.2e-3
SWITCH_SEARCH = (2.4e-3, 2.9e-3)
SWITCH_STOP = SWITCH_SEARCH[1] + SWITCH_WINDOW
SWITCH_EDGE = 20e-9
SWITCH_AGREEMENT = 2e-3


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
    return thd_db(time, output, TONE_HZ, TONE_PERIODS), 20 * np.log10(gain), (time, output)


def switch(env, folder, code, name, before, after, change):
    """The tone deck's stimulus with the setting changed from before to after at change (levels
    of the lfp pin), or held when they are equal. Returns the differential output record."""
    stop = change + SWITCH_WINDOW if before != after else SWITCH_STOP
    deck = fill("lfp/switch.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=env["vddd"],
                before=before, after=after, change=change, change_end=change + SWITCH_EDGE, step=TONE_STEP,
                stop=stop, record=f"{name}.txt", **code_bits(env, code))
    run(folder, name, deck)
    data = table(folder / f"{name}.txt", 2)
    time, output, gate = data[:, 0], data[:, 1], data[:, 3]
    supply, logic = float(env["vdd"]), float(env["vddd"])
    for span, level in ((time < change, before), (time > change + 5e-6, after)):
        expected = supply if level > logic / 2 else 0.0
        if np.any(span) and np.any(np.abs(gate[span] - expected) > 0.1 * supply):
            raise BenchError(f"the filter's lfp gate line did not follow the setting in {name}")
    return time, output


def output_peak(record):
    """Time of the tone's first output peak, the largest magnitude within SWITCH_SEARCH."""
    time, output = record
    near = (time >= SWITCH_SEARCH[0]) & (time <= SWITCH_SEARCH[1])
    if np.count_nonzero(near) < 10:
        raise BenchError("the held record holds no first peak")
    peak = np.argmax(np.abs(output[near]))
    if peak in (0, np.count_nonzero(near) - 1):
        raise BenchError(f"the output peaks at the edge of its search, {time[near][peak] * 1e6:.1f} us")
    return float(time[near][peak])


def setting_changes(env, folder, code, pool, held_lfp, held_spike):
    """Both changes under the tone, each at an output peak of the setting it leaves, against the
    run held in its target setting. Before each change the run must agree with the run held in the
    setting it leaves, which checks that the held runs start from the same state."""
    vddd = float(env["vddd"])
    held = {"lfp": held_lfp, "spike": held_spike}
    directions = {"to_lfp": ("spike", "lfp", 0, vddd), "to_spike": ("lfp", "spike", vddd, 0)}
    peaks = {name: output_peak(held[leaving]) for name, (leaving, *_) in directions.items()}
    jobs = {name: pool.submit(switch, env, folder, code, name, before, after, peaks[name])
            for name, (_, _, before, after) in directions.items()}
    changes = {name: (job.result(), held[directions[name][1]], peaks[name]) for name, job in jobs.items()}

    agreement = 0.0
    for name, ((time, output), _, start) in changes.items():
        earlier = time < start - TONE_STEP
        leaving = held[directions[name][0]]
        agreement = max(agreement, np.max(np.abs(output[earlier] - np.interp(time[earlier], *leaving))))
    if agreement > SWITCH_AGREEMENT:
        raise BenchError(f"the change runs depart {agreement * 1e3:.2f} mV from the held runs before the change")
    results, worst = worst_change(changes, SWITCH_WINDOW, SWITCH_BAND)
    return results, worst, peaks, agreement


def main():
    env = environment()
    folder = Path(env["dir"])
    code, done_at, rest = calibrate(env, folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        small = pool.submit(small_signal, env, folder, code, rest)
        held_lfp = pool.submit(tone, env, folder, code)
        held_spike = pool.submit(switch, env, folder, code, "held_spike", 0, 0, SWITCH_SEARCH[0])
        thd, tone_gain, record = held_lfp.result()
        results, worst, peaks, agreement = setting_changes(env, folder, code, pool, record, held_spike.result())
        gain, cutoff, noise, log, errors = small.result()
    print(log)
    print(f"op_dm_error_mv = {errors[0] * 1e3:.3f}")
    print(f"op_cm_error_mv = {errors[1] * 1e3:.3f}")
    print(f"code = {code}")
    print(f"done_us = {done_at * 1e6:.3f}")
    print(f"lfp_tone_gain_db = {tone_gain:.4f}")
    for name in ("to_lfp", "to_spike"):
        settled, departure = results[name]
        print(f"lfp_switch_{name}_at_us = {peaks[name] * 1e6:.1f}")
        print(f"lfp_switch_{name}_us = {settled * 1e6:.2f}")
        print(f"lfp_switch_{name}_departure_mv = {departure * 1e3:.2f}")
    print(f"lfp_switch_agreement_mv = {agreement * 1e3:.3f}")
    print(f"lfp_gain_db = {gain:.4f}")
    print(f"lfp_cutoff_khz = {cutoff:.4f}")
    print(f"lfp_noise_uvrms = {noise:.4f}")
    print(f"lfp_thd_db = {thd:.2f}")
    print(f"lfp_switch_us = {results[worst][0] * 1e6:.2f}")


if __name__ == "__main__":
    bench_main(main, "lfp")
