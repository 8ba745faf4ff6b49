#!/usr/bin/env python3
"""THD of each tone that lna_swing.sp wrote, and the input level where it first crosses -60 dB."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mairo.spectrum import RecordError, thd_db  # noqa: E402

LEVELS_MVPP = [40, 100, 150, 200, 250, 300]
LIMIT_DB = -60.0
TONE_HZ = 1e3
PERIODS = 2


def crossing(levels, thd, limit=LIMIT_DB):
    """The level at which thd first rises through limit, interpolated on a log scale of level.

    Levels must rise. A record that stays below the limit gives the largest level, and one that
    starts above it gives the smallest."""
    levels = np.asarray(levels, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if levels.size < 2 or levels.shape != thd.shape or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise and match the thd figures")
    if not np.all(np.isfinite(thd)):
        raise ValueError("a thd figure is not a number")
    if thd[0] > limit:
        return levels[0]
    for index in range(1, levels.size):
        if thd[index] > limit:
            low, high = np.log10(levels[index - 1]), np.log10(levels[index])
            fraction = (limit - thd[index - 1]) / (thd[index] - thd[index - 1])
            return 10 ** (low + fraction * (high - low))
    return levels[-1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = []
    for level in LEVELS_MVPP:
        path = folder / f"tone_{level}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
            figures.append(thd_db(data[:, 0], data[:, 1], TONE_HZ, PERIODS))
        except (OSError, ValueError, IndexError, RecordError) as error:
            print(f"lna_swing: {path.name} can't be measured: {error}", file=sys.stderr)
            sys.exit(1)
        print(f"thd_{level}_db = {figures[-1]:.2f}")
    print(f"thd60_mvpp = {crossing(LEVELS_MVPP, figures):.1f}")


if __name__ == "__main__":
    main()
