import numpy as np
import pytest

from mairo.spectrum import RecordError, amplitude, thd_db


def uneven_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def tone(time, frequency=1e3, peak=0.8, second=0.0, third=0.0, drift=0.0):
    phase = 2 * np.pi * frequency * time
    return peak * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase)) + drift * time


def test_known_thd_on_uneven_steps():
    time = uneven_time(3e-3, 20000)
    value = tone(time, second=0.01, third=0.001)
    expected = 20 * np.log10(np.hypot(0.01, 0.001))
    assert thd_db(time, value, 1e3, periods=2) == pytest.approx(expected, abs=0.05)


def test_thd_is_negative_for_a_clean_tone():
    time = np.linspace(0, 2e-3, 8001)
    assert thd_db(time, tone(time, third=0.001), 1e3, periods=2) == pytest.approx(-60, abs=0.05)


def test_drift_of_the_high_pass_does_not_count_as_distortion():
    time = np.linspace(0, 3e-3, 12001)
    value = tone(time, third=0.001, drift=2.0)
    assert thd_db(time, value, 1e3, periods=2) == pytest.approx(-60, abs=0.3)


def test_amplitude_is_the_peak_of_the_fundamental():
    time = uneven_time(2e-3, 12000, seed=3)
    assert amplitude(time, tone(time, peak=0.8), 1e3, periods=2) == pytest.approx(0.8, rel=1e-3)
    assert amplitude(time, -tone(time, peak=0.3), 1e3, periods=2) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("time, value", [
    ([], []),
    (np.linspace(0, 2e-3, 100), np.full(100, np.nan)),
    (np.linspace(2e-3, 0, 100), np.zeros(100)),
    (np.linspace(0, 1e-3, 100), np.zeros(99)),
])
def test_garbled_records_fail(time, value):
    with pytest.raises(RecordError):
        thd_db(time, value, 1e3, periods=2)


def test_short_record_fails():
    time = np.linspace(0, 1.5e-3, 1000)
    with pytest.raises(RecordError):
        thd_db(time, tone(time), 1e3, periods=2)


@pytest.mark.parametrize("periods", [1, 0, 2.5])
def test_window_of_fewer_than_two_whole_periods_fails(periods):
    time = uneven_time(3e-3, 20000)
    with pytest.raises(RecordError):
        thd_db(time, tone(time), 1e3, periods)
