import numpy as np
import pytest

from mairo.settling import settling_time, upper_cutoff
from mairo.spectrum import RecordError

REST = (0.01, 1.65)


def decaying(tau, step, start=1e-4, stop=2e-3, points=20001):
    time = np.linspace(0, stop, points)
    offset = np.where(time >= start, step * np.exp(-(time - start) / tau), 0.0)
    return time, offset


def test_differential_step_settles_at_its_known_time():
    time, offset = decaying(10e-6, 0.2)
    settled = settling_time(time, 1.65 + REST[0] / 2 + offset / 2, 1.65 - REST[0] / 2 - offset / 2, REST, 1e-4, 2e-3)
    assert settled == pytest.approx(10e-6 * np.log(0.2 / 0.02), rel=2e-2)


def test_common_mode_step_uses_its_own_band():
    time, offset = decaying(10e-6, 0.2)
    settled = settling_time(time, 1.65 + REST[0] / 2 + offset, 1.65 - REST[0] / 2 + offset, REST, 1e-4, 2e-3)
    assert settled == pytest.approx(10e-6 * np.log(0.2 / 0.05), rel=2e-2)


def test_slower_of_two_steps_is_kept_in_both_orders():
    time, fast = decaying(5e-6, 0.2)
    _, slow = decaying(50e-6, 0.2)
    for first, second in ((fast, slow), (slow, fast)):
        both = np.maximum(first, second)
        settled = settling_time(time, 1.65 + REST[0] / 2 + both / 2, 1.65 - REST[0] / 2 - both / 2, REST, 1e-4, 2e-3)
        assert settled == pytest.approx(50e-6 * np.log(10), rel=2e-2)


def test_never_settled_gives_the_window():
    time, _ = decaying(1e-5, 0.0)
    positive = np.full_like(time, 1.65 + 0.1)
    assert settling_time(time, positive, np.full_like(time, 1.65), REST, 1e-4, 1.5e-3) == pytest.approx(1.4e-3)


def test_quiet_record_settles_at_once():
    time, _ = decaying(1e-5, 0.0)
    assert settling_time(time, np.full_like(time, 1.655), np.full_like(time, 1.645), REST, 1e-4, 2e-3) == 0.0


@pytest.mark.parametrize("time, positive, negative, start, end", [
    ([], [], [], 0, 1),
    (np.linspace(0, 1, 10), np.full(10, np.nan), np.ones(10), 0, 1),
    (np.linspace(1, 0, 10), np.ones(10), np.ones(10), 0, 1),
    (np.linspace(0, 1, 10), np.ones(10), np.ones(10), 0.5, 2),
    (np.linspace(0, 1, 10), np.ones(9), np.ones(10), 0, 1),
])
def test_garbled_records_fail(time, positive, negative, start, end):
    with pytest.raises(RecordError):
        settling_time(time, positive, negative, REST, start, end)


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
