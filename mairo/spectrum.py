"""Tone measurements on transient records: THD and the amplitude of the fundamental."""

import numpy as np


class RecordError(ValueError):
    """The record can't be measured: missing, garbled or too short."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 16:
        raise RecordError("a record needs matching time and value columns of at least 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise RecordError("the record's time does not rise")
    return time, value


def coherent_window(time, value, frequency, periods, points_per_period=256):
    """The last whole periods of the record, resampled on a uniform grid with a linear drift removed.

    The drift is the slow settling of the input amplifier's high-pass corner after the tone starts.
    """
    time, value = _checked(time, value)
    length = periods / frequency
    if time[-1] - time[0] < length * (1 - 1e-9):
        raise RecordError(f"the record is {time[-1] - time[0]:.3g} s long, shorter than {periods} periods")
    count = periods * points_per_period
    grid = time[-1] - length + np.arange(count) * (length / count)
    samples = np.interp(grid, time, value)

    # drift over the window, from the means of its first and last period
    first = samples[:points_per_period].mean()
    last = samples[-points_per_period:].mean()
    slope = (last - first) / ((count - points_per_period) * (length / count))
    samples = samples - slope * (grid - grid.mean()) - samples.mean()
    return samples


def harmonics(time, value, frequency, periods, count=5):
    """Peak amplitudes of the fundamental and harmonics 2 to count."""
    samples = coherent_window(time, value, frequency, periods)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / samples.size
    bins = [periods * order for order in range(1, count + 1)]
    if bins[-1] >= spectrum.size:
        raise RecordError("too few points a period for the harmonics asked for")
    return spectrum[bins]


def thd_db(time, value, frequency, periods, count=5):
    """Total harmonic distortion, harmonics 2 to count over the fundamental, in dB."""
    amplitudes = harmonics(time, value, frequency, periods, count)
    if amplitudes[0] <= 0:
        raise RecordError("the record has no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def amplitude(time, value, frequency, periods):
    """Peak amplitude of the fundamental."""
    return harmonics(time, value, frequency, periods, count=1)[0]
