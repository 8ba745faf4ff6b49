import numpy as np
import pytest

from mairo.spectrum import RecordError, sampled_harmonics, sampled_thd_db, samples_at

PER_PERIOD = 30


def sampled_tone(periods=3, peak=0.8, second=0.0, third=0.0, drift=0.0, phase=0.3):
    index = np.arange(periods * PER_PERIOD)
    angle = 2 * np.pi * index / PER_PERIOD + phase
    return peak * (np.sin(angle) + second * np.sin(2 * angle) + third * np.sin(3 * angle)) + drift * index


def test_known_thd_of_samples():
    expected = 20 * np.log10(np.hypot(0.01, 0.001))
    assert sampled_thd_db(sampled_tone(second=0.01, third=0.001), PER_PERIOD) == pytest.approx(expected, abs=0.01)


def test_third_harmonic_alone():
    assert sampled_thd_db(sampled_tone(third=3e-4), PER_PERIOD) == pytest.approx(20 * np.log10(3e-4), abs=0.01)


def test_drift_is_not_distortion():
    samples = sampled_tone(third=0.001, drift=1e-3)
    assert sampled_thd_db(samples, PER_PERIOD) == pytest.approx(-60, abs=0.2)


def test_fundamental_is_the_peak_whatever_its_sign():
    assert sampled_harmonics(sampled_tone(peak=0.8), PER_PERIOD, 1)[0] == pytest.approx(0.8, rel=1e-9)
    assert sampled_harmonics(-sampled_tone(peak=0.3), PER_PERIOD, 1)[0] == pytest.approx(0.3, rel=1e-9)


def test_samples_are_picked_at_the_instants():
    time = np.linspace(0, 1e-3, 1001)
    value = 3.0 - 2e3 * time
    instants = np.array([0.1e-3, 0.25e-3, 0.99e-3])
    assert samples_at(time, value, instants) == pytest.approx([2.8, 2.5, 1.02], abs=1e-12)


def test_a_held_step_is_read_on_its_own_side():
    # a sample-and-hold record that steps 2 ns after 10 us
    time = np.concatenate([np.linspace(0, 9.999e-6, 20), np.linspace(10.001e-6, 30e-6, 20)])
    value = np.where(time < 10e-6, 0.1, -0.4)
    assert samples_at(time, value, [9.9e-6, 10.1e-6]) == pytest.approx([0.1, -0.4])


@pytest.mark.parametrize("samples, per_period", [
    (np.zeros(0), PER_PERIOD),
    (sampled_tone(periods=1), PER_PERIOD),
    (sampled_tone()[:-5], PER_PERIOD),
    (np.full(90, np.nan), PER_PERIOD),
    (sampled_tone()[:24], 8),
])
def test_bad_sample_sets_fail(samples, per_period):
    with pytest.raises(RecordError):
        sampled_thd_db(samples, per_period)


def test_silent_samples_fail():
    with pytest.raises(RecordError):
        sampled_thd_db(np.zeros(90), PER_PERIOD)


@pytest.mark.parametrize("time, value, instants", [
    (np.linspace(0, 1e-3, 100), np.zeros(100), [1.2e-3]),
    (np.linspace(0, 1e-3, 100), np.zeros(100), []),
    (np.linspace(0, 1e-3, 100), np.zeros(99), [0.5e-3]),
    (np.linspace(1e-3, 0, 100), np.zeros(100), [0.5e-3]),
    (np.linspace(0, 1e-3, 100), np.full(100, np.nan), [0.5e-3]),
])
def test_bad_records_or_instants_fail(time, value, instants):
    with pytest.raises(RecordError):
        samples_at(time, value, instants)
