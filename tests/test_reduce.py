from pathlib import Path

import pytest

from mairo.reduce import MOS, PARAMETER, ReduceError, device, number, reduce

CASE = Path(__file__).parent / "cases" / "reduce" / "pair.spice"


def devices(lines):
    found = {}
    for line in lines:
        match = MOS.match(line)
        if match:
            found[match[1]] = {"line": line, "parameters": dict(PARAMETER.findall(match[7]))}
    return found


def test_fingers_in_either_orientation_merge_with_their_node_areas_summed():
    out, dropped, alone = reduce(CASE.read_text().splitlines())
    merged = devices(out)["X1"]
    # X1 and X2 share da, inp, tail and vdd, with drain and source swapped in X2
    assert merged["parameters"]["m"] == "2"
    assert number(merged["parameters"]["w"]) == pytest.approx(8e-6)
    assert 2 * number(merged["parameters"]["ad"]) == pytest.approx(1.52e-12 + 1.52e-12)
    assert 2 * number(merged["parameters"]["as"]) == pytest.approx(2.72e-12 + 2.72e-12)
    assert 2 * number(merged["parameters"]["ps"]) == pytest.approx(2 * 16.68e-6)
    assert "X2" not in devices(out)


def test_dummies_go_and_everything_else_stays():
    lines = CASE.read_text().splitlines()
    out, dropped, alone = reduce(lines)
    names = devices(out)
    assert dropped == 1 and "X0" not in names
    # a finger with no source area keeps the kit's own formula, so it stays apart
    assert alone == 1 and names["X5"]["line"] in lines
    # another width per finger, an off device with one signal node, resistors and capacitors stay
    assert names["X7"]["line"] in lines and names["X6"]["line"] in lines and names["X3"]["line"] in lines
    assert any(line.startswith("X4 ") for line in out) and any(line.startswith("C0 ") for line in out)
    assert out[-1] == ".ends pair"


def test_unreadable_devices_fail():
    with pytest.raises(ReduceError):
        device("X9 a b c d sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u")
    with pytest.raises(ReduceError):
        device("X9 a b c d sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u m=2")
    with pytest.raises(ReduceError):
        number("1x")
