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

# ties of the first pass, 1e24 H so that they short at DC only
TIES = """
vtie tie 0 {supply/2}
ltiep xdut.lna_outp tie 1e24
ltien xdut.lna_outn tie 1e24
ltievcm xdut.vcm tie 1e24
"""


def node_sets(folder):
    """sets.spice: the tied operating point of the first pass as node sets."""
    try:
        lines = (folder / "state.txt").read_text().splitlines()
    except OSError as error:
        raise BenchError(f"the first pass wrote no state: {error}") from None
    sets = [".nodeset " + line[4:] for line in lines if line.startswith(".ic v(")]
    if len(sets) < 100:
        raise BenchError(f"state.txt holds {len(sets)} nodes")
    (folder / "sets.spice").write_text("\n".join(sets) + "\n")
    return folder / "sets.spice"


def main():
    env = environment()
    folder = Path(env["dir"])
    values = dict(includes=includes(env, folder), root=ROOT, vdd=env["vdd"], vddd=env["vddd"], **code_bits(env, CODE))
    run(folder, "rejection_op", fill("channel/rejection.sp", dc_start=TIES, first=1, **values))
    sets = node_sets(folder)
    log = run(folder, "rejection", fill("channel/rejection.sp", dc_start=f".include {sets}", first=0, **values))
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
