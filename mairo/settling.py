"""Small-signal corner and settling after a setting change, from ngspice records."""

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


def _record(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise RecordError(f"the {name} record needs matching time and value columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError(f"the {name} record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"the {name} record's time does not rise")
    return time, value


def settling_time(time, departure, start, end, band):
    """Time from start until the departure stays within +-band up to end. The last exit from the
    band is interpolated between its two samples. A departure still outside at end gives end - start."""
    time, departure = _record(time, departure, "departure")
    if not band > 0:
        raise RecordError(f"the band is {band!r}, not a positive value")
    if not (time[0] <= start < end <= time[-1] * (1 + 1e-9)):
        raise RecordError(f"the record spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {end:g} s")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise RecordError("the window holds fewer than two points")
    window, departure = time[inside], departure[inside]
    outside = np.abs(departure) > band
    if outside[-1]:
        return end - start
    if not outside.any():
        return 0.0

    # the band is left between the last sample outside and the next one
    last = np.nonzero(outside)[0][-1]
    level = np.copysign(band, departure[last])
    share = (departure[last] - level) / (departure[last] - departure[last + 1])
    return float(window[last] + share * (window[last + 1] - window[last]) - start)


def change_settling(change, held, start, end, band):
    """Settling after a setting change against a run held in the target setting from the start.
    change and held are (time, value) records, the held one interpolated onto the change's time.
    Returns the settling time of their difference and its largest magnitude from start to end."""
    time, value = _record(*change, "change")
    held_time, held_value = _record(*held, "held")
    inside = (time >= start) & (time <= end)
    if not inside.any() or held_time[0] > time[inside][0] or held_time[-1] < time[inside][-1] * (1 - 1e-9):
        raise RecordError(f"the held record spans {held_time[0]:g} to {held_time[-1]:g} s, not {start:g} to {end:g} s")
    departure = value - np.interp(time, held_time, held_value)
    settled = settling_time(time, departure, start, end, band)
    return settled, float(np.max(np.abs(departure[inside])))


def worst_change(changes, window, band):
    """change_settling of every named (change, held, start) over window from its start, and the
    name of the slowest, the larger departure deciding a tie."""
    if not changes:
        raise RecordError("no setting change to judge")
    results = {name: change_settling(change, held, start, start + window, band)
               for name, (change, held, start) in changes.items()}
    return results, max(results, key=lambda name: results[name])
