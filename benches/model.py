#!/usr/bin/env python3
"""Model bench: the blocks simulated at the corner that signoff gives, the model fitted to them, and the
whole channel's .noise from the same run for comparison. Prints dr_db, noise_error_db, gain_db and cutoff_khz."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mairo import model  # noqa: E402
from mairo.decks import (BenchError, bench_main, check_operating_point, check_pins, code_bits,  # noqa: E402
                         environment, fill, found_code, includes, measured, node_sets, run, table)
from mairo.noise import input_referred  # noqa: E402
from mairo.spectrum import harmonics  # noqa: E402

TONE_START = 500e-6

# Each block's third harmonic is simulated on a half-octave ladder up to full scale, and its cubic
# term is fitted on the highest three steps that stand 20 dB above the stand-in's floor and follow
# the cube. Where none do, the term is a bound over every step clear of the floor
# (mairo.model.fit_ladder). The filter's ladder starts at 28 mVpp, because its lower steps read the
# transient's residue, not the filter: at tt on KLU 5 to 20 mVpp gave -128 to -155 dB in no order,
# where the cube through 28 to 56 mVpp gives -161 to -137 dB.
LADDER = {"lna": [0.005, 0.007, 0.01, 0.014, 0.02, 0.028, 0.04, 0.056], "filter": [0.028, 0.04, 0.056]}
FULL_SCALE = 0.1
DESIGN_GAIN = 20
TONE_HZ = 1e3
TONE_PERIODS = 2
JOBS = int(os.environ.get("MODEL_JOBS", "3"))


def complex_columns(data, count):
    """wrdata of complex vectors: frequency, real and imaginary part, repeated for each vector."""
    if data.shape[1] != 3 * count:
        raise BenchError(f"{count} complex vectors expected, {data.shape[1]} columns found")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def gate_levels(env, code):
    vdd = float(env["vdd"])
    levels = {f"gate{bit}": vdd * ((code >> bit) & 1) for bit in range(6)}
    levels.update({f"gateb{bit}": vdd - levels[f"gate{bit}"] for bit in range(6)})
    return levels


def calibrate(env, folder):
    """The channel bench's own calibration transient, stopped before its tone starts: the code, the
    node sets 5 us before the tone, and the outputs' mean over the last 20 us. The state is then the
    one from which the channel bench's small-signal deck starts."""
    vddd = float(env["vddd"])
    deck = fill("channel/tone.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=vddd,
                start=TONE_START, stop=TONE_START - 4e-6, half=vddd / 2, window=TONE_START - 24e-6,
                state_at=TONE_START - 5e-6)
    log = run(folder, "calibrate", deck)
    if measured(log, "tdone") > TONE_START - 24e-6:
        raise BenchError("done rose too late for the calibration")
    node_sets(folder)
    return found_code(log, vddd), (measured(log, "rest_dm"), measured(log, "rest_cm"))


def channel_blocks(env, folder, code, rest):
    """Input amplifier loaded by the filter, and the whole channel: .noise and .ac from the electrode."""
    deck = fill("model/blocks.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=env["vddd"],
                **code_bits(env, code))
    log = run(folder, "blocks", deck)
    check_operating_point(log, rest)
    check_pins(log)
    frequency, (channel_wide, lna_wide, inputs, summing) = complex_columns(table(folder / "wide.txt", 1), 4)
    grid, (channel_band, lna_band) = complex_columns(table(folder / "band.txt", 1), 2)
    channel_noise = table(folder / "noise.txt", 1)
    lna_noise = table(folder / "lna_noise.txt", 1)
    for noise in (channel_noise, lna_noise):
        if not np.allclose(noise[:, 0], grid, rtol=1e-9):
            raise BenchError("the .ac and .noise grids differ")
    return {"frequency": frequency, "channel": channel_wide, "lna": lna_wide, "inputs": inputs, "summing": summing,
            "grid": grid, "channel_band": channel_band, "lna_band": lna_band,
            "channel_noise": channel_noise[:, 1], "lna_noise": lna_noise[:, 1]}


def filter_block(env, folder, code):
    """The filter alone from a low impedance: its own output noise and its transfer."""
    deck = fill("model/filter.sp", includes=includes(env, folder, blocks=["filter.spice"], channel=False),
                vdd=env["vdd"], vcm=float(env["vdd"]) / 2, **gate_levels(env, code))
    log = run(folder, "filter", deck)
    common = (measured(log, r"v\(outp\)") + measured(log, r"v\(outn\)")) / 2
    if abs(common - float(env["vdd"]) / 2) > 0.05:
        raise BenchError(f"the filter's operating point has its output common mode at {common:.3f} V")
    frequency, (transfer,) = complex_columns(table(folder / "filter_wide.txt", 1), 1)
    noise = table(folder / "filter_noise.txt", 1)
    return {"frequency": frequency, "filter": transfer, "grid": noise[:, 0], "filter_noise": noise[:, 1]}


def tone(env, folder, block, amplitude, code):
    """One distortion transient at an input amplitude (Vpp at the electrode): the block's fundamental
    and third harmonic, and the linear stand-in's HD3 from the same run."""
    run_folder = folder / f"{block}_{amplitude * 1e3:g}mvpp"
    run_folder.mkdir(exist_ok=True)
    blocks = ["lna.spice"] if block == "lna" else ["filter.spice"]
    peak = amplitude / 4 if block == "lna" else amplitude * DESIGN_GAIN / 4
    deck = fill(f"model/{block}_tone.sp", includes=includes(env, run_folder, blocks=blocks, channel=False),
                vdd=env["vdd"], vcm=float(env["vdd"]) / 2, peak_v=peak, **gate_levels(env, code))
    run(run_folder, "tone", deck)
    data = table(run_folder / "tone.txt", 2)
    block_harmonics = harmonics(data[:, 0], data[:, 1], TONE_HZ, TONE_PERIODS, count=3)
    stand_harmonics = harmonics(data[:, 2], data[:, 3], TONE_HZ, TONE_PERIODS, count=3)
    return block_harmonics[0], block_harmonics[2] / block_harmonics[0], stand_harmonics[2] / stand_harmonics[0]


def distortion(tones, block, reference):
    """HD3 term of one block from its ladder, with amplitudes referred to the electrode through the
    input amplifier's gain where the block is the filter. A ladder that does not follow the cube
    gives a bound, never a failure."""
    steps = LADDER[block] + [FULL_SCALE]
    amplitudes = [step if block == "lna" else step * DESIGN_GAIN / reference for step in steps]
    ratios = [tones[block, step][1] for step in steps]
    floor = max(tones[block, step][2] for step in steps)
    for step, ratio in zip(steps, ratios):
        print(f"{block}_hd3_{step * 1e3:g}mvpp_db = {20 * np.log10(ratio):.2f}")
        print(f"{block}_floor_{step * 1e3:g}mvpp_db = {20 * np.log10(tones[block, step][2]):.2f}")
    fit, refused = model.fit_ladder(amplitudes, ratios, floor)
    print(f"{block}_hd3_bound = {int(fit.bound)}")
    if fit.bound:
        print(f"{block}: no three steps follow the cube, so its term is a bound over {len(fit.fitted)} steps "
              f"({'; '.join(refused)})", file=sys.stderr)
    else:
        window = [step for step, referred in zip(steps, amplitudes) if np.isclose(fit.fitted, referred).any()]
        print(f"{block}_window_mvpp = {window[0] * 1e3:g}")
        print(f"{block}_hd3_slope = {fit.slope:.3f}")
    for step, referred, ratio in zip(steps, amplitudes, ratios):
        print(f"{block}_term_{step * 1e3:g}mvpp_db = {20 * np.log10(model.hd3(referred, fit.coefficient)):.2f}")
    return fit, floor


def main():
    env = environment()
    folder = Path(env["dir"])
    code, rest = calibrate(env, folder)
    pool = ThreadPoolExecutor(JOBS)
    try:
        channel_job = pool.submit(channel_blocks, env, folder, code, rest)
        filter_job = pool.submit(filter_block, env, folder, code)
        tone_jobs = {(block, amplitude): pool.submit(tone, env, folder, block, amplitude, code)
                     for block in ("filter", "lna") for amplitude in LADDER[block] + [FULL_SCALE]}
        channel = channel_job.result()
        alone = filter_job.result()

        # small-signal figures first, so that no distortion run or fit can hold them back
        lna = model.fit_input_amplifier(channel["frequency"], channel["lna"], channel["inputs"], channel["summing"])
        density = channel["lna_noise"] / np.abs(channel["lna_band"])
        lna.update(model.fit_noise(channel["grid"], density, lna["noise_gain"]))
        stage = model.fit_lowpass(alone["frequency"], alone["filter"])
        if not np.allclose(alone["grid"], channel["grid"], rtol=1e-9):
            raise BenchError("the filter's .noise grid is not the channel's")
        parameters = {"corner": env["corner"], "lna": lna, "filter": stage,
                      "noise": {"frequency": channel["grid"], "filter_output": alone["filter_noise"]}}
        linear = model.Model(parameters, distortion=False)
        transistors = input_referred(channel["grid"], channel["channel_noise"], np.abs(channel["channel_band"]),
                                     300, 7500)
        noise = linear.noise_vrms()
        print(f"code = {code}")
        print(f"lna_gain = {lna['gain']:.4f}")
        print(f"lna_loop_dc = {lna['loop_dc']:.2f}")
        print(f"lna_loop_pole_khz = {lna['loop_pole_hz'] / 1e3:.3f}")
        print(f"lna_highpass_hz = {lna['highpass_hz']:.4f}")
        print(f"lna_noise_gain = {lna['noise_gain']:.4f}")
        print(f"lna_white_nv = {lna['white'] * 1e9:.3f}")
        print(f"lna_corner_hz = {lna['corner_hz']:.1f}")
        print(f"filter_gain = {stage['gain']:.4f}")
        print(f"filter_cutoff_khz = {stage['cutoff_hz'] / 1e3:.4f}")
        print(f"filter_q = {stage['q']:.4f}")
        print(f"channel_noise_uvrms = {transistors * 1e6:.4f}")
        print(f"noise_uvrms = {noise * 1e6:.4f}")
        print(f"noise_error_db = {abs(20 * np.log10(noise / transistors)):.3f}")
        print(f"gain_db = {linear.gain_db():.4f}")
        print(f"cutoff_khz = {linear.cutoff_khz():.4f}")
        print(f"dr_db = {linear.dr_db():.2f}", flush=True)

        tones = {key: job.result() for key, job in tone_jobs.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    reference = abs(linear.h_lna(TONE_HZ))
    lna["hd3"], lna_floor = distortion(tones, "lna", reference)
    stage["hd3"], filter_floor = distortion(tones, "filter", reference)
    parameters.update(floor=max(lna_floor, filter_floor), full_scale_vpp=FULL_SCALE)
    model.write_parameters(folder / "model.json", parameters)
    fitted = model.Model(parameters)
    print(f"floor_db = {20 * np.log10(fitted.floor):.1f}")
    print(f"thd_40_db = {fitted.thd_db(0.04):.2f}")


if __name__ == "__main__":
    bench_main(main, "model")
