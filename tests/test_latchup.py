import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from mairo.latchup import LatchupError, far_parts

ROOT = Path(__file__).parent.parent
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}


def write(path, shapes):
    """A GDS of one top cell with boxes in um, by layer name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, (left, bottom, right, upper) in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def tie(x, y):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.03, y - 0.03, x + 1.03, y + 1.03))]


def test_the_far_end_of_a_long_active_is_out_of_reach(tmp_path):
    # tie from 0 to 1 um, N+ active from 2 to 30 um: beyond 21 um it is out of reach
    gds = write(tmp_path / "long.gds", tie(0, 0) + [("Activ", (2, 0, 30, 0.5))])
    (part,) = far_parts(gds)
    assert part.left == pytest.approx(21.0, abs=0.03)
    assert part.right == pytest.approx(30.0)


def test_an_active_tied_at_both_ends_reaches_only_40_um(tmp_path):
    middle = write(tmp_path / "middle.gds", tie(0, 0) + tie(43, 0) + [("Activ", (1.5, 0, 42.5, 0.5))])
    (part,) = far_parts(middle)
    assert part.center().x == pytest.approx(22.0)
    # ties at 0 to 1 and 43 to 44 um reach 21 and 23 um
    assert part.width() == pytest.approx(2.0, abs=0.06)
    short = write(tmp_path / "short.gds", tie(0, 0) + tie(39, 0) + [("Activ", (1.5, 0, 38.5, 0.5))])
    assert far_parts(short) == []


def test_reach_is_a_distance_in_the_plane(tmp_path):
    # 14 um across and 15 um up is 20.5 um away, though each is under 20 um; the far corner
    # of the active is 20.8 um away
    gds = write(tmp_path / "diagonal.gds", tie(0, 0) + [("Activ", (15, 16, 15.2, 16.2))])
    assert len(far_parts(gds)) == 1
    assert far_parts(gds, reach=21) == []


def test_wells_and_p_plus_active_are_not_n_plus_in_the_substrate(tmp_path):
    shapes = tie(0, 0) + [("Activ", (40, 0, 41, 1)), ("NWell", (39, -1, 42, 2)),
                          ("Activ", (60, 0, 61, 1)), ("pSD", (59.97, -0.03, 61.03, 1.03))]
    assert far_parts(write(tmp_path / "wells.gds", shapes)) == []


def test_an_n_plus_active_with_no_tie_at_all_is_out_of_reach(tmp_path):
    assert len(far_parts(write(tmp_path / "untied.gds", [("Activ", (0, 0, 1, 1))]))) == 1


def test_missing_or_empty_layouts_fail(tmp_path):
    with pytest.raises(LatchupError):
        far_parts(tmp_path / "missing.gds")
    empty = db.Layout()
    empty.create_cell("top")
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(LatchupError):
        far_parts(tmp_path / "empty.gds")
    two = db.Layout()
    two.create_cell("a")
    two.create_cell("b")
    two.write(str(tmp_path / "two.gds"))
    with pytest.raises(LatchupError):
        far_parts(tmp_path / "two.gds")


def draw(script, gds):
    """Runs a layout script of the project as make gds does, into gds. The kit is the one that
    PDK_ROOT names, as for make; with PDK_ROOT unset the test fails."""
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}"], env=env, check=True,
                   cwd=ROOT, capture_output=True, timeout=300)
    return gds


@pytest.mark.parametrize("cell", ["lna_ota", "filter_opamp", "comparator"])
def test_drawn_cells_keep_lu_b(tmp_path, cell):
    assert far_parts(draw(ROOT / "layout" / f"{cell}.py", tmp_path / f"{cell}.gds")) == []


def test_the_ota_without_the_tie_over_its_long_gate_fails(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "lna_ota.py", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "lna_ota_long_gate_untied.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    parts = far_parts(draw(tmp_path / "layout" / "lna_ota.py", tmp_path / "lna_ota.gds"))
    # the middle of xn8's gate in row 3
    assert len(parts) == 1
    assert parts[0].width() == pytest.approx(2.7, abs=0.1)
