"""Tone measurements on transient records and on sampled data: THD and the amplitude of the fundamental."""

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
    if int(periods) != periods or periods < 2:
        raise RecordError(f"{periods!r} periods: the drift is taken between a first and a last whole period, so at least 2")
    length = periods / frequency
    if time[-1] - time[0] < length * (1 - 1e-9):
        raise RecordError(f"the record is {time[-1] - time[0]:.3g} s long, shorter than {periods} periods")
    count = periods * points_per_period
    grid = time[-1] - length + np.arange(count) * (length / count)
    return _detrended(np.interp(grid, time, value), points_per_period)


def _detrended(samples, per_period):
    """Uniform samples over whole periods with their mean and a linear drift removed, the drift
    taken from the means of the first and last period."""
    index = np.arange(samples.size)
    first = samples[:per_period].mean()
    last = samples[-per_period:].mean()
    slope = (last - first) / (samples.size - per_period)
    return samples - slope * (index - index.mean()) - samples.mean()


def _spectral_lines(samples, periods, count):
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / samples.size
    bins = [periods * order for order in range(1, count + 1)]
    if bins[-1] >= spectrum.size - (samples.size % 2 == 0):
        raise RecordError("too few points a period for the harmonics asked for")
    return spectrum[bins]


def harmonics(time, value, frequency, periods, count=5):
    """Peak amplitudes of the fundamental and harmonics 2 to count."""
    return _spectral_lines(coherent_window(time, value, frequency, periods), periods, count)


def _ratio_db(amplitudes):
    if amplitudes[0] <= 0:
        raise RecordError("the record has no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def thd_db(time, value, frequency, periods, count=5):
    """Total harmonic distortion, harmonics 2 to count over the fundamental, in dB."""
    return _ratio_db(harmonics(time, value, frequency, periods, count))


def amplitude(time, value, frequency, periods):
    """Peak amplitude of the fundamental."""
    return harmonics(time, value, frequency, periods, count=1)[0]


def samples_at(time, value, instants):
    """The record's values at the given instants, which must lie inside it."""
    time, value = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise RecordError("no sampling instants were given")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError(f"sampling instants from {instants.min():.6g} to {instants.max():.6g} s lie outside "
                          f"the record, {time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(instants, time, value)


def sampled_harmonics(samples, per_period, count=5):
    """Peak amplitudes of the fundamental and harmonics 2 to count of a tone sampled at per_period
    evenly spaced instants a period, over whole periods."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or per_period < 4 or samples.size < 2 * per_period or samples.size % per_period:
        raise RecordError(f"{samples.size} samples are not two or more whole periods of {per_period}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("a sample is not a number")
    return _spectral_lines(_detrended(samples, per_period), samples.size // per_period, count)


def sampled_thd_db(samples, per_period, count=5):
    """Total harmonic distortion of sampled data, harmonics 2 to count over the fundamental, in dB."""
    return _ratio_db(sampled_harmonics(samples, per_period, count))
