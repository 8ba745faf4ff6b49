#!/usr/bin/env python3
"""ADC load bench: the calibrated channel drives a sampling ADC load (benches/channel/sampler.inc)
with a 1 kHz tone, and again the plain 2 pF, and the samples are compared at the sampling instants.
Run by signoff as a command bench, at the corner it sets."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mairo.decks import BenchError, bench_main, environment, fill, found_code, includes, measured, run, table  # noqa: E402
from mairo.spectrum import RecordError, sampled_harmonics, sampled_thd_db, samples_at  # noqa: E402

TONE_START = 500e-6
TONE_HZ = 1e3
PERIODS = 2
STOP = TONE_START + 0.25e-3 + PERIODS / TONE_HZ
PER_PERIOD = 30
SAMPLE_PERIOD = 1 / (TONE_HZ * PER_PERIOD)

# The sampler starts four samples ahead of the measured periods, because the filter carries
# part of each kick into the next sample. The track switch starts to open 2.3 us of reset, 50 ns
# of gap and 10 us of track after each sample period's start, and the held value is read 1 us later.
LEAD_SAMPLES = 4
SAMPLE_START = STOP - (PERIODS * PER_PERIOD + LEAD_SAMPLES) * SAMPLE_PERIOD
TRACK_END = 2.3e-6 + 50e-9 + 10e-6
HOLD_READ = 1e-6

SAMPLER = f".include {ROOT}/benches/channel/sampler.inc"
PLAIN = """cloadp outp 0 2p
cloadn outn 0 2p"""


def instants():
    return SAMPLE_START + TRACK_END + (LEAD_SAMPLES + np.arange(PERIODS * PER_PERIOD)) * SAMPLE_PERIOD


def simulate(env, folder, name, load, held):
    vddd = float(env["vddd"])
    deck = fill("channel/adc_load.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=vddd,
                sample_start=SAMPLE_START, load=load, start=TONE_START, stop=STOP, step="0.5u", half=vddd / 2,
                window=STOP - PERIODS / TONE_HZ, record=name, held=held[0], held_differential=held[1])
    log = run(folder, name, deck)
    done_at = measured(log, "tdone")
    if done_at > TONE_START:
        raise BenchError(f"{name}: done rose at {done_at * 1e6:.1f} us, after the tone started")
    data = table(folder / f"{name}.txt", 5)
    if data[-1, 0] < STOP * (1 - 1e-9):
        raise BenchError(f"{name}.txt ends at {data[-1, 0] * 1e6:.1f} us, before {STOP * 1e6:.1f} us")
    return log, found_code(log, vddd), done_at, data


def largest_kick(sampled, plain, start, stop):
    """Largest departure of either output from the plain-load run's, within [start, stop]."""
    inside = (sampled[:, 0] >= start) & (sampled[:, 0] <= stop)
    largest = 0.0
    for column in (7, 9):
        reference = np.interp(sampled[inside, 0], plain[:, 0], plain[:, column])
        largest = max(largest, np.abs(sampled[inside, column] - reference).max())
    return largest


def main():
    env = environment()
    folder = Path(env["dir"])
    sampled_log, code, done_at, sampled = simulate(env, folder, "sampled", SAMPLER, ("v(holdp) v(holdn)", "v(holdp)-v(holdn)"))
    _, plain_code, _, plain = simulate(env, folder, "plain", PLAIN, ("", "v(outp)-v(outn)"))
    if plain_code != code:
        raise BenchError(f"the runs found codes {code} and {plain_code}")

    at = instants()
    try:
        samples = samples_at(sampled[:, 2], sampled[:, 3], at)
        held = samples_at(sampled[:, 2], sampled[:, 3], at + HOLD_READ)
        output = samples_at(sampled[:, 0], sampled[:, 1], at)
        reference = samples_at(plain[:, 0], plain[:, 1], at)
        thd = sampled_thd_db(samples, PER_PERIOD)
        held_thd = sampled_thd_db(held, PER_PERIOD)
        plain_thd = sampled_thd_db(reference, PER_PERIOD)
        peak = sampled_harmonics(reference, PER_PERIOD, 1)[0]
    except RecordError as error:
        raise BenchError(f"samples: {error}") from None

    print(f"code = {code}")
    print(f"done_us = {done_at * 1e6:.3f}")
    print(f"samples = {at.size}")
    print(f"output_peak_mv = {peak * 1e3:.2f}")
    print(f"kick_mv = {largest_kick(sampled, plain, at[0] - SAMPLE_PERIOD, at[-1]) * 1e3:.2f}")
    print(f"output_error_mv = {np.abs(output - reference).max() * 1e3:.4f}")
    print(f"injection_mv = {np.abs(held - samples).max() * 1e3:.4f}")
    print(f"plain_thd_db = {plain_thd:.2f}")
    print(f"held_thd_db = {held_thd:.2f}")
    print(f"idd_ua = {-measured(sampled_log, 'idd') * 1e6:.3f}")
    print(f"sampled_thd_db = {thd:.2f}")
    print(f"settle_error_mv = {np.abs(samples - reference).max() * 1e3:.4f}")


if __name__ == "__main__":
    bench_main(main, "adc_load")
