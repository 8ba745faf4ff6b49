import numpy as np
import pytest

from mairo.settling import change_settling, settling_time, upper_cutoff, worst_change
from mairo.spectrum import RecordError

START = 2.5e-3
END = 4e-3
BAND = 0.02


def held_tone(time):
    return 0.8 * np.sin(2 * np.pi * 100 * time)


def changed(time, step, tau):
    """The held tone with a decaying step after START."""
    offset = np.where(time >= START, step * np.exp(-(time - START) / tau), 0.0)
    return held_tone(time) + offset


def records(step, tau, points=3001, held_points=1201):
    """A change record and a held one on another grid, so the held run is interpolated."""
    time = np.linspace(0, END, points)
    held_time = np.linspace(0, END * 1.001, held_points)
    return (time, changed(time, step, tau)), (held_time, held_tone(held_time))


@pytest.mark.parametrize("step", [0.55, -0.55])
def test_change_settles_at_its_known_time(step):
    change, held = records(step, 100e-6, points=300001, held_points=150001)
    settled, peak = change_settling(change, held, START, END, BAND)
    assert settled == pytest.approx(100e-6 * np.log(0.55 / BAND), rel=1e-3)
    assert peak == pytest.approx(0.55, rel=1e-3)


def test_held_run_is_subtracted_not_added():
    change, held = records(0.0, 100e-6)
    settled, peak = change_settling(change, held, START, END, BAND)
    assert settled == 0.0
    assert peak < 1e-3


def test_exit_from_the_band_is_interpolated_between_samples():
    # a ramp on a 10 us grid leaves the 20 mV band at 2.545 ms, halfway between two samples
    time = np.arange(0, 401) * 1e-5
    departure = np.clip(0.065 - 1000 * (time - START), 0, None) * (time >= START)
    assert settling_time(time, departure, START, END, BAND) == pytest.approx(45e-6, abs=1e-9)
    assert settling_time(time, -departure, START, END, BAND) == pytest.approx(45e-6, abs=1e-9)


def test_exit_through_zero_is_interpolated_on_the_side_it_leaves():
    time = np.array([0, 1, 2, 3, 4]) * 1e-5
    departure = np.array([0.0, 0.05, 0.03, -0.01, 0.0])
    # from +30 mV to -10 mV the +20 mV edge is crossed a quarter of the way
    assert settling_time(time, departure, 1e-5, 4e-5, BAND) == pytest.approx(1.25e-5, abs=1e-12)


def test_slower_change_is_the_worst_in_both_orders():
    fast = (*records(0.55, 20e-6), START)
    slow = (*records(0.55, 100e-6), START)
    for changes, expected in (({"to_lfp": fast, "to_spike": slow}, "to_spike"),
                              ({"to_lfp": slow, "to_spike": fast}, "to_lfp")):
        results, worst = worst_change(changes, END - START, BAND)
        assert worst == expected
        assert results[worst][0] == pytest.approx(100e-6 * np.log(0.55 / BAND), rel=2e-2)
        assert results[worst][0] > 4 * min(result[0] for result in results.values())


def test_larger_departure_decides_a_tie():
    small = (*records(0.01, 100e-6), START)
    large = (*records(0.015, 100e-6), START)
    for changes, expected in (({"a": small, "b": large}, "b"), ({"a": large, "b": small}, "a")):
        results, worst = worst_change(changes, END - START, BAND)
        assert results["a"][0] == results["b"][0] == 0.0
        assert worst == expected


def test_each_change_is_judged_from_its_own_start():
    # the same change judged from 100 us later has 100 us less to settle
    change, held = records(0.55, 100e-6)
    results, _ = worst_change({"early": (change, held, START), "late": (change, held, START + 1e-4)}, 1e-3, BAND)
    expected = 100e-6 * np.log(0.55 / BAND)
    assert results["early"][0] == pytest.approx(expected, rel=2e-2)
    assert results["late"][0] == pytest.approx(expected - 1e-4, rel=5e-2)


def test_never_settled_gives_the_window():
    change, held = records(0.55, 1.0)
    settled, _ = change_settling(change, held, START, END, BAND)
    assert settled == pytest.approx(END - START)


@pytest.mark.parametrize("time, departure, start, end, band", [
    ([], [], 0, 1, BAND),
    (np.linspace(0, 1, 10), np.full(10, np.nan), 0, 1, BAND),
    (np.linspace(1, 0, 10), np.zeros(10), 0, 1, BAND),
    (np.linspace(0, 1, 10), np.zeros(10), 0.5, 2, BAND),
    (np.linspace(0, 1, 10), np.zeros(10), 0.8, 0.2, BAND),
    (np.linspace(0, 1, 10), np.zeros(9), 0, 1, BAND),
    (np.linspace(0, 1, 10), np.zeros(10), 0, 1, 0.0),
    (np.linspace(0, 1, 10), np.zeros(10), 0, 1, float("nan")),
])
def test_garbled_departures_fail(time, departure, start, end, band):
    with pytest.raises(RecordError):
        settling_time(time, departure, start, end, band)


def test_held_run_that_stops_early_fails():
    (time, value), (held_time, held_value) = records(0.55, 100e-6)
    with pytest.raises(RecordError):
        change_settling((time, value), (held_time[held_time < 3e-3], held_value[held_time < 3e-3]), START, END, BAND)


def test_garbled_held_run_fails():
    change, (held_time, held_value) = records(0.55, 100e-6)
    held_value = held_value.copy()
    held_value[5] = np.inf
    with pytest.raises(RecordError):
        change_settling(change, (held_time, held_value), START, END, BAND)
    with pytest.raises(RecordError):
        change_settling(change, ([], []), START, END, BAND)


def test_no_change_fails():
    with pytest.raises(RecordError):
        worst_change({}, END - START, BAND)


def butterworth(cutoff, frequency):
    return 40 / np.sqrt(1 + (frequency / cutoff) ** 4)


@pytest.mark.parametrize("cutoff", [2e3, 7.5e3])
def test_cutoff_of_a_butterworth(cutoff):
    frequency = np.geomspace(1, 1e6, 241)
    assert upper_cutoff(frequency, butterworth(cutoff, frequency), 100) == pytest.approx(cutoff, rel=5e-3)


def test_cutoff_is_relative_to_the_reference_gain():
    frequency = np.geomspace(1, 1e6, 601)
    falling = butterworth(2e3, frequency) / np.sqrt(1 + (frequency / 20) ** 2)
    # already 14 dB down at the 100 Hz reference, so 3 dB more comes at 20 * sqrt(51) Hz
    assert upper_cutoff(frequency, falling, 100) == pytest.approx(20 * np.sqrt(51), rel=1e-2)


@pytest.mark.parametrize("frequency, magnitude", [
    ([], []),
    (np.geomspace(1, 1e6, 10), np.zeros(10)),
    (np.geomspace(1e6, 1, 10), np.ones(10)),
    (np.geomspace(1e3, 1e6, 10), np.ones(10)),
    (np.geomspace(1, 1e6, 10), np.ones(10)),
])
def test_garbled_responses_fail(frequency, magnitude):
    with pytest.raises(RecordError):
        upper_cutoff(frequency, magnitude, 100)
