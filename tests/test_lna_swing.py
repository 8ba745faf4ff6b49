import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lna_swing  # noqa: E402
from lna_swing import crossing  # noqa: E402


def test_crossing_interpolates_on_a_log_scale():
    assert crossing([100, 200], [-70, -50]) == pytest.approx(np.sqrt(100 * 200), rel=1e-9)


def test_crossing_near_one_end_of_the_interval():
    assert crossing([100, 200], [-61, -51]) == pytest.approx(100 * 2 ** 0.1, rel=1e-9)


def test_first_crossing_wins_when_thd_dips_back():
    assert crossing([40, 100, 150, 200], [-90, -50, -70, -40]) == pytest.approx(40 * 2.5 ** 0.75, rel=1e-9)


def test_crossing_is_capped_at_both_ends():
    assert crossing([40, 100, 300], [-90, -80, -70]) == 300
    assert crossing([40, 100, 300], [-50, -40, -30]) == 40


@pytest.mark.parametrize("levels, thd", [
    ([100, 40], [-70, -50]),
    ([40, 100], [-70]),
    ([40, 100], [-70, float("nan")]),
    ([40], [-70]),
])
def test_garbled_figures_fail(levels, thd):
    with pytest.raises(ValueError):
        crossing(levels, thd)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        lna_swing.main()
    assert stop.value.code == 1


def test_clean_records_give_the_largest_level(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 2.25e-3, 9001)
    for level in lna_swing.LEVELS_MVPP:
        value = level * 1e-2 * (np.sin(2 * np.pi * 1e3 * time) + 1e-4 * np.sin(6 * np.pi * 1e3 * time))
        np.savetxt(tmp_path / f"tone_{level}.txt", np.column_stack([time, value]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lna_swing.main()
    printed = capsys.readouterr().out
    assert "thd_40_db = -80.00" in printed
    assert f"thd60_mvpp = {lna_swing.LEVELS_MVPP[-1]:.1f}" in printed
