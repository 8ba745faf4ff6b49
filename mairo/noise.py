"""Input-referred noise from an output noise spectrum and the transfer on the same grid."""

import numpy as np

from .spectrum import RecordError


def integrate(frequency, density, low, high):
    """Root of the integral of density squared (V/rtHz) from low to high, trapezoidal on the given grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise RecordError("a spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise RecordError("the spectrum holds a value that is not a non-negative number")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("the spectrum's frequency does not rise")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise RecordError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = density[inside] ** 2
    band = frequency[inside]
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))


def input_referred(frequency, output_density, gain, low, high):
    """Output density referred point by point through the magnitude of the gain, then integrated."""
    gain = np.abs(np.asarray(gain, dtype=float))
    if gain.shape != np.shape(output_density) or np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise RecordError("the gain must be finite, non-zero and on the spectrum's grid")
    return integrate(frequency, np.asarray(output_density, dtype=float) / gain, low, high)
