from pathlib import Path

import pytest

from flow.run import FlowError, drc_violations, route_violations, slack, worst_slack

CASES = Path(__file__).parent / "cases"


# detailed-route report
def test_route_report_after_one_iteration():
    assert route_violations(CASES / "route_drc_iter1.rpt", CASES / "route_iter1.log") == 5


def test_clean_route_reads_empty_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert route_violations(report, CASES / "route_clean.log") == 0


def test_route_report_against_a_clean_log_fails():
    with pytest.raises(FlowError):
        route_violations(CASES / "route_drc_iter1.rpt", CASES / "route_clean.log")


def test_empty_route_report_against_violations_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(FlowError):
        route_violations(report, CASES / "route_iter1.log")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")
    with pytest.raises(FlowError):
        route_violations(CASES / "route_drc_iter1.rpt", tmp_path / "5_2_route.log")


def test_garbled_route_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text((CASES / "route_drc_iter1.rpt").read_text() + "Segmentation fault\n")
    with pytest.raises(FlowError):
        route_violations(report, CASES / "route_iter1.log")


def test_route_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowError):
        route_violations(CASES / "route_drc_iter1.rpt", log)


# klayout drc database
def test_drc_counts_markers_and_keeps_density_apart():
    assert drc_violations(CASES / "drc_mixed.lyrdb") == (3, 2)


def test_clean_drc_database():
    assert drc_violations(CASES / "drc_clean.lyrdb") == (0, 0)


def test_missing_drc_database_fails(tmp_path):
    with pytest.raises(FlowError):
        drc_violations(tmp_path / "6_drc.lyrdb")


def test_truncated_drc_database_fails(tmp_path):
    report = tmp_path / "6_drc.lyrdb"
    text = (CASES / "drc_mixed.lyrdb").read_text()
    report.write_text(text[: len(text) // 2])
    with pytest.raises(FlowError):
        drc_violations(report)


def test_drc_database_without_items_fails(tmp_path):
    report = tmp_path / "6_drc.lyrdb"
    report.write_text("<?xml version=\"1.0\"?>\n<report-database>\n <categories/>\n</report-database>\n")
    with pytest.raises(FlowError):
        drc_violations(report)


# slack
def test_slack_from_timing_log():
    text = (CASES / "timing_slow.log").read_text()
    assert slack(text, "setup") == pytest.approx(798.0119)
    assert slack(text, "hold") == pytest.approx(0.3805)
    assert worst_slack(text) == pytest.approx(0.3805)


@pytest.mark.parametrize("setup, hold, worst", [(-0.5, 0.3, -0.5), (0.8, -0.2, -0.2), (2.0, 0.1, 0.1)])
def test_worst_slack_in_either_order(setup, hold, worst):
    assert worst_slack(f"setup_ns = {setup}\nhold_ns = {hold}\n") == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "setup_ns = 798.0119\n",
    "setup_ns = 798.0119\nhold_ns = nan\n",
    "setup_ns = 1000000000000000019884624838656.0000\nhold_ns = 0.3805\n",
    "setup_ns = 798.0119\nhold_ns = 0.3805\nhold_ns = 0.2\n",
    "",
])
def test_missing_or_unconstrained_slack_fails(text):
    with pytest.raises(FlowError):
        worst_slack(text)
