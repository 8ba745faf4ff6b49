from pathlib import Path

import pytest

from mairo.area import AreaError, footprint, read, value

CASE = Path(__file__).parent / "cases" / "area" / "cells.spice"


def test_numbers_and_expressions():
    assert value("18.2u", {}) == pytest.approx(18.2e-6)
    assert value("{(705e3*scale-320)/3.2381e9}", {"scale": 4}) == pytest.approx((705e3 * 4 - 320) / 3.2381e9)
    assert value("{8u/scale}", {"scale": 0.89}) == pytest.approx(8e-6 / 0.89)
    assert value("1meg", {}) == pytest.approx(1e6)
    assert value("2m", {}) == pytest.approx(2e-3)


def test_footprint_follows_the_hierarchy_and_its_parameters():
    total = footprint(read([CASE]), "pair")
    # rhigh (0.5 + 0.8) x (l + 1.8) with l of 4 and 2 um, cap_cmim (10 + 1.2) squared twice,
    # nmos (4 + 2 x 1.0) x (1 + 1.2)
    assert total["rhigh"] == pytest.approx(1.3 * 5.8 + 1.3 * 3.8)
    assert total["cap_cmim"] == pytest.approx(2 * 11.2 ** 2)
    assert total["sg13_hv_nmos"] == pytest.approx(6.0 * 2.2)


def test_unknown_cells_and_bad_values_fail(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt top a b\nxa a b nokit_device w=1u l=1u\n.ends top\n")
    with pytest.raises(AreaError):
        footprint(read([broken]), "top")
    with pytest.raises(AreaError):
        footprint(read([CASE]), "missing")
    with pytest.raises(AreaError):
        value("{8u/width}", {})
