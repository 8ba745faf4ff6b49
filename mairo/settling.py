"""Small-signal corner and settling after a step, from ngspice records."""

import numpy as np

from .spectrum import RecordError


def upper_cutoff(frequency, magnitude, reference_hz):
    """First frequency above reference_hz where the magnitude falls 3 dB below its value there,
    interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(magnitude, dtype=float))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise RecordError("a response needs matching frequency and magnitude columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))) or np.any(magnitude == 0):
        raise RecordError("the response holds a zero or a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("the response's frequency does not rise")
    if not frequency[0] <= reference_hz < frequency[-1]:
        raise RecordError(f"the response does not reach {reference_hz:g} Hz")
    reference = np.interp(np.log10(reference_hz), np.log10(frequency), magnitude)
    below = np.nonzero((frequency > reference_hz) & (magnitude < reference / np.sqrt(2)))[0]
    if not below.size:
        raise RecordError("the gain never falls 3 dB below its reference")
    upper = below[0]
    return float(10 ** np.interp(np.log(reference / np.sqrt(2)), np.log(magnitude[[upper, upper - 1]]),
                                 np.log10(frequency[[upper, upper - 1]])))


def settling_time(time, positive, negative, rest, start, end, differential=0.02, common=0.05):
    """Time from start until the outputs stay within differential and common of their rest
    (differential, common mode) up to end. Outputs still outside at end give end - start."""
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if time.ndim != 1 or time.shape != positive.shape or time.shape != negative.shape or time.size < 2:
        raise RecordError("a record needs matching time and output columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise RecordError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise RecordError("the record's time does not rise")
    if not (time[0] <= start < end <= time[-1] * (1 + 1e-9)):
        raise RecordError(f"the record spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {end:g} s")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise RecordError("the window holds fewer than two points")
    window = time[inside]
    outside = ((np.abs(positive[inside] - negative[inside] - rest[0]) > differential)
               | (np.abs((positive[inside] + negative[inside]) / 2 - rest[1]) > common))
    if outside[-1]:
        return end - start
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(window[last + 1] - start)
