"""The run folder's copies of the channel's files, which a bench's threads write while the
ngspice runs of other threads read them. Needs build/cal_ctrl.vvp (make build)."""

import threading

import pytest

from mairo.decks import ROOT, includes, replaced

ENV = {"header": "header.spice", "netlist": "cells.spice"}
COPIES = ("cal_ctrl.vvp", "cal_ctrl.spice", "channel.spice")


def test_includes_writes_the_copies_whole(tmp_path):
    lines = includes(ENV, tmp_path).splitlines()
    assert lines[:2] == [".include header.spice", ".include cells.spice"]
    assert lines[-2:] == [f".include {tmp_path / 'cal_ctrl.spice'}", f".include {tmp_path / 'channel.spice'}"]
    vvp = ROOT / "build" / "cal_ctrl.vvp"
    assert (tmp_path / "cal_ctrl.vvp").read_bytes() == vvp.read_bytes()
    assert (tmp_path / "cal_ctrl.vvp").stat().st_mode == vvp.stat().st_mode
    control = (tmp_path / "cal_ctrl.spice").read_text()
    assert 'sim_args=["cal_ctrl.vvp"]' in control and "$ROOT" not in control
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(COPIES)


def test_a_reader_never_sees_a_copy_half_written(tmp_path):
    """Four writers call includes over and over, as the lfp bench's threads do, while a reader
    reads the copies: every read must be the whole file."""
    includes(ENV, tmp_path)
    expected = {name: (tmp_path / name).read_bytes() for name in COPIES}
    stop = threading.Event()
    failures = []

    def write():
        while not stop.is_set():
            includes(ENV, tmp_path)

    def read():
        for _ in range(3000):
            for name in COPIES:
                if (tmp_path / name).read_bytes() != expected[name]:
                    failures.append(name)

    writers = [threading.Thread(target=write) for _ in range(4)]
    for writer in writers:
        writer.start()
    try:
        read()
    finally:
        stop.set()
        for writer in writers:
            writer.join()
    assert failures == []
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(COPIES)


def test_replaced_keeps_an_open_reader_on_the_old_file(tmp_path):
    path = replaced(tmp_path / "block.spice", b"old\n" * 1000)
    with open(path, "rb") as reader:
        replaced(path, b"new\n")
        assert reader.read() == b"old\n" * 1000
    assert path.read_bytes() == b"new\n"


def test_replaced_fails_in_a_missing_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        replaced(tmp_path / "nowhere" / "block.spice", b"x")
