#!/usr/bin/env python3
"""CMRR at 1 kHz: the channel after calibration with code 22 held, one mismatch sample a run.
The code of the corner's own calibration is not searched for here, because the banks scale
both halves alike and the rejection at 1 kHz barely moves with it."""

import sys
from math import log10
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mairo.decks import (BenchError, bench_main, check_common_mode, code_bits, environment, fill,  # noqa: E402
                         includes, measured, output_levels, run)

CODE = 22


def main():
    env = environment()
    folder = Path(env["dir"])
    deck = fill("channel/rejection.sp", includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=env["vddd"],
                **code_bits(env, CODE))
    log = run(folder, "rejection", deck)
    check_common_mode(env, log)
    differential, converted = measured(log, "differential"), measured(log, "converted")
    if not (differential > 0 and converted > 0):
        raise BenchError(f"gains of {differential} and {converted} give no rejection")
    print(f"gain_dm = {differential:.6g}")
    print(f"gain_cm_to_dm = {converted:.6g}")
    print(f"cmrr_db = {20 * log10(differential / converted):.3f}")
    print(f"offset_mv = {output_levels(log)[0] * 1e3:.3f}")


if __name__ == "__main__":
    bench_main(main, "cmrr")
