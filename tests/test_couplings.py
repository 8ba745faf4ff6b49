from pathlib import Path

import pytest

from mairo.couplings import CouplingError, couplings, differences, main, number, twin

CASES = Path(__file__).parent / "cases" / "couplings"


def test_numbers():
    assert number("2.737e-17") == pytest.approx(2.737e-17)
    assert number("1.5f") == pytest.approx(1.5e-15)
    assert number("2meg") == pytest.approx(2e6)
    with pytest.raises(CouplingError):
        number("3.0fF.")


def test_twins_of_nets_and_chains():
    assert twin("outp") == "outn"
    assert twin("o1n") == "o1p"
    assert twin("vss") == "vss"
    assert twin("o1p~sense1") == "o1n~sense1"


def test_pieces_chains_and_floating_nodes():
    total, aside, floating = couplings(CASES / "tiny.spice", "filter_opamp")
    # outp__1 joins outp
    assert total[("outp", "vss")] == pytest.approx(3.5e-15)
    assert total[("outn", "vss")] == pytest.approx(3.0e-15)
    # the inner nodes of each sense chain are summed under the chain
    assert total[("o1p~sense1", "vss")] == pytest.approx(0.4e-15)
    assert total[("o1n~sense1", "o1p~sense1")] == pytest.approx(5e-15)
    # the floating body is set aside, not counted as a net
    assert not any("body" in pair for pair in total)
    assert floating == {"body"}
    assert aside == {"outp": pytest.approx(6e-15), "vss": pytest.approx(9e-15)}


def test_largest_difference_between_twins():
    total, _, _ = couplings(CASES / "tiny.spice", "filter_opamp")
    rows = differences(total)
    found = {(pair, other): difference for difference, pair, _, other, _ in rows}
    assert found[(("outp", "vss"), ("outn", "vss"))] == pytest.approx(0.5e-15)
    assert found[(("o1p~sense1", "vss"), ("o1n~sense1", "vss"))] == pytest.approx(0.3e-15)
    assert found[(("outp", "vdd"), ("outn", "vdd"))] == pytest.approx(0.1e-15)
    assert found[(("o1p", "tail1"), ("o1n", "tail1"))] == pytest.approx(0.05e-15)
    # pairs that are their own twins are not compared
    assert not any(pair == ("outn", "outp") for _, pair, _, _, _ in rows)
    assert rows[0][1] == ("outp", "vss")


def test_printed_figure(capsys):
    main([str(CASES / "tiny.spice")])
    printed = capsys.readouterr().out
    # outp: 3.5 to vss, 1 to vdd, 7 to outn and 6 to the floating body
    assert "total outp 17.50 fF, outn 10.90 fF" in printed
    assert "largest_twin_difference_ff = 0.50 (outp-vss against outn-vss)" in printed


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(CouplingError):
        couplings(CASES / "garbled.spice")
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt filter_opamp outp outn vss\nC0 outp vss\n.ends filter_opamp\n")
    with pytest.raises(CouplingError):
        couplings(cut)
    with pytest.raises(CouplingError):
        couplings(CASES / "tiny.spice", "another_cell")
