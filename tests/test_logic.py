import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402
from logic import BenchError, failures  # noqa: E402

FINISH = "rtl/tb/cal_ctrl_tb.sv:218: $finish called at 11985001000 (1ps)"


def test_clean_output_counts_zero():
    assert failures(f"checks = 150\nfailures = 0\n{FINISH}\n") == 0


def test_each_failure_is_counted():
    output = ("FAIL search at 21.40: code 010110 (22), expected 21\n"
              "FAIL search at 21.40: done is 1 at edge 34, bit 0 trial, expected 0\n"
              f"checks = 150\nfailures = 2\n{FINISH}\n")
    assert failures(output) == 2


@pytest.mark.parametrize("output", [
    f"checks = 150\n{FINISH}\n",
    "",
    "checks = 150\nfailures = 0\nfailures = 0\n",
], ids=["missing", "empty", "twice"])
def test_missing_or_repeated_count_fails(output):
    with pytest.raises(BenchError):
        failures(output)


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = x",
    "failures = -1",
    "failures = 0.5",
    "failures: 0",
    "failures = 0 of 150",
])
def test_garbled_count_fails(line):
    with pytest.raises(BenchError):
        failures(f"checks = 150\n{line}\n{FINISH}\n")


@pytest.mark.parametrize("output", [
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "FAIL reset after done: strobe unknown at 2.5 us\nchecks = 30\nfailures = 0\n",
    "checks = 30\nfailures = 1\n",
], ids=["no checks line", "no checks ran", "fail line not counted", "count without a fail line"])
def test_inconsistent_report_fails(output):
    with pytest.raises(BenchError):
        failures(output)


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code == 1
    assert "failures" not in capsys.readouterr().out
