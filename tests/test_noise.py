import numpy as np
import pytest

from mairo.noise import input_referred, integrate
from mairo.spectrum import RecordError


def test_flat_density_integrates_to_root_bandwidth():
    frequency = np.geomspace(100, 10e3, 401)
    density = np.full_like(frequency, 100e-9)
    assert integrate(frequency, density, 300, 7500) == pytest.approx(100e-9 * np.sqrt(7200), rel=2e-3)


def test_band_edges_are_kept():
    frequency = np.linspace(300, 7500, 7201)
    density = np.where(frequency < 3900, 200e-9, 100e-9)
    expected = np.sqrt((200e-9) ** 2 * 3600 + (100e-9) ** 2 * 3600)
    assert integrate(frequency, density, 300, 7500) == pytest.approx(expected, rel=1e-3)


def test_referred_through_the_gain_point_by_point():
    frequency = np.geomspace(300, 7500, 201)
    gain = 40 / np.sqrt(1 + (frequency / 7500) ** 4)
    output = 50e-9 * gain
    assert input_referred(frequency, output, gain, 300, 7500) == pytest.approx(50e-9 * np.sqrt(7200), rel=2e-3)
    assert input_referred(frequency, output, -gain, 300, 7500) == pytest.approx(50e-9 * np.sqrt(7200), rel=2e-3)


def test_gain_of_two_is_not_lost():
    frequency = np.linspace(300, 7500, 101)
    flat = np.full_like(frequency, 1e-6)
    assert input_referred(frequency, flat, 2 * np.ones_like(frequency), 300, 7500) == pytest.approx(
        0.5 * integrate(frequency, flat, 300, 7500), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    (np.linspace(300, 7500, 10), np.full(10, np.nan)),
    (np.linspace(7500, 300, 10), np.ones(10)),
    (np.linspace(1000, 7500, 10), np.ones(10)),
    (np.linspace(300, 7500, 10), -np.ones(10)),
])
def test_garbled_spectra_fail(frequency, density):
    with pytest.raises(RecordError):
        integrate(frequency, density, 300, 7500)


def test_zero_gain_fails():
    frequency = np.linspace(300, 7500, 10)
    with pytest.raises(RecordError):
        input_referred(frequency, np.ones(10), np.zeros(10), 300, 7500)
