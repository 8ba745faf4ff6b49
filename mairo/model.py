"""Error and noise model of the channel: the input amplifier and the filter as fitted transfers,
input-referred noise and third-order distortion."""

import json
import math
from dataclasses import asdict, dataclass
from functools import partial

import numpy as np

from .noise import integrate
from .spectrum import RecordError

TONE_HZ = 1e3
BAND_HZ = (300.0, 7500.0)
SIGNAL_RMS = 14.1e-3

FIT_LIMIT_DB = 0.2
NOISE_LIMIT_DB = 0.2
SLOPE_TOLERANCE = 0.15
CUBE_RESIDUAL_DB = 1.0
ABOVE_FLOOR_DB = 20.0


class ModelError(RecordError):
    """The model can't be fitted or read: missing, garbled or poorly fitted data."""


def _s(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


# transfers

def loop_gain(frequency, dc, pole_hz):
    """T = T0/(1 + s/ωp): the OTA into its resistive load, through the feedback factor."""
    return dc / (1 + _s(frequency) / (2 * np.pi * pole_hz))


def input_amplifier(frequency, gain, loop_dc, loop_pole_hz, highpass_hz):
    """(Cin/Cf)·T/(1+T)·s/(s+ωhp)."""
    s = _s(frequency)
    loop = loop_gain(frequency, loop_dc, loop_pole_hz)
    return gain * loop / (1 + loop) * s / (s + 2 * np.pi * highpass_hz)


def lowpass(frequency, gain, cutoff_hz, q):
    """K·ω0²/(s² + s·ω0/Q + ω0²)."""
    s = _s(frequency)
    w0 = 2 * np.pi * cutoff_hz
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


# noise

def input_amplifier_noise(frequency, white, corner_hz, noise_gain):
    """Input-referred density: the OTA's white level times (Cin + Cf + Cp)/Cin, with a flicker corner."""
    frequency = np.asarray(frequency, dtype=float)
    return white * noise_gain * np.sqrt(1 + corner_hz / frequency)


def channel_noise(frequency, lna_density, filter_output_density, h_lna, h_filter):
    """Input-referred density: the filter's output noise is referred through both transfers ahead
    of the output, its own gain included, and added in power to the input amplifier's."""
    frequency = _grid(frequency, "noise frequency")
    lna = _column(lna_density, "input amplifier density", frequency.size)
    filter_output = _column(filter_output_density, "filter output density", frequency.size)
    through = np.abs(_column(h_lna, "input amplifier transfer", frequency.size, complex)
                     * _column(h_filter, "filter transfer", frequency.size, complex))
    if np.any(through == 0) or np.any(lna < 0) or np.any(filter_output < 0):
        raise ModelError("noise densities must be non-negative and the transfers non-zero")
    return np.sqrt(lna ** 2 + (filter_output / through) ** 2)


def dynamic_range_db(noise_rms, signal_rms=SIGNAL_RMS):
    """Signal over integrated noise, both rms."""
    if not (np.isfinite(noise_rms) and noise_rms > 0 and np.isfinite(signal_rms) and signal_rms > 0):
        raise ModelError(f"no dynamic range from {signal_rms!r} V over {noise_rms!r} V")
    return float(20 * np.log10(signal_rms / noise_rms))


# distortion

def hd3(amplitude, coefficient):
    """Third harmonic over the fundamental for an amplitude in Vpp referred to the channel input."""
    return coefficient * np.asarray(amplitude, dtype=float) ** 2


def lna_hd3(amplitude, frequency, coefficient, h_lna):
    """The input amplifier's HD3 at its output. The pseudo-resistors' harmonic currents flow into Cf,
    so the ratio falls as 1 kHz over the signal frequency, and it grows with the square of the
    output swing."""
    swing = np.abs(h_lna(frequency) / h_lna(TONE_HZ)) ** 2
    return hd3(amplitude, coefficient) * (TONE_HZ / np.asarray(frequency, dtype=float)) * swing


def filter_hd3(amplitude, frequency, coefficient, h_lna):
    """The filter's own HD3, with its input swing set by the input amplifier."""
    swing = np.abs(h_lna(frequency) / h_lna(TONE_HZ)) ** 2
    return hd3(amplitude, coefficient) * swing


def channel_hd3(amplitude, frequency, lna_coefficient, filter_coefficient, h_lna, h_filter):
    """HD3 at the channel output. The input amplifier's third harmonic passes the filter at 3f, and
    the two blocks' magnitudes are added as if in phase, which is the worst case."""
    frequency = np.asarray(frequency, dtype=float)
    passed = np.abs(h_filter(3 * frequency) / h_filter(frequency))
    return (lna_hd3(amplitude, frequency, lna_coefficient, h_lna) * passed
            + filter_hd3(amplitude, frequency, filter_coefficient, h_lna))


def compression(ratio):
    """Fundamental gain over its small-signal value for a block with HD3 equal to ratio.

    From y = a1·x + a3·x³ and x = X·sin(ωt), the fundamental is a1·X + (3/4)·a3·X³ and the third
    harmonic is a3·X³/4, so HD3 = |a3|·X²/(4·|a1|). With a3 taken as compressive (sign opposite to a1)
    the gain falls to a1·(1 - 3·HD3).
    """
    factor = 1 - 3 * np.asarray(ratio, dtype=float)
    if np.any(factor <= 0):
        raise ModelError("the amplitude is beyond the range of the cubic term")
    return factor


def channel_gain(amplitude, frequency, lna_coefficient, filter_coefficient, h_lna, h_filter):
    """Magnitude of the channel's fundamental gain, compressed in each block by its own cubic term."""
    return (np.abs(h_lna(frequency) * h_filter(frequency))
            * compression(lna_hd3(amplitude, frequency, lna_coefficient, h_lna))
            * compression(filter_hd3(amplitude, frequency, filter_coefficient, h_lna)))


# checks of block data

def _column(values, name, size=None, kind=float):
    try:
        values = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds something that is not a number") from None
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{name} must be one column of numbers")
    if size is not None and values.size != size:
        raise ModelError(f"{name} has {values.size} points, not {size}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not a finite number")
    return values


def _grid(frequency, name="frequency", minimum=2):
    frequency = _column(frequency, name)
    if frequency.size < minimum:
        raise ModelError(f"{name} has {frequency.size} points, fewer than {minimum}")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{name} must be positive and rise")
    return frequency


def _spans(frequency, low, high, name):
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ModelError(f"{name} spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")


def _worst_db(model, data):
    return float(np.max(np.abs(20 * np.log10(np.abs(model / data)))))


# fits

def fit_input_amplifier(frequency, h, inputs, summing, charge_band=(100.0, 30e3), check=(100.0, 20e3),
                        highpass_below_hz=10.0):
    """Gain, loop gain, loop pole, high-pass corner and noise gain of the input amplifier from complex
    .ac data for a unit source: its differential output h, input nodes and summing nodes.

    The current into the summing nodes, Cin·(v_in - v_sum) = (Cf + G/s)·(v_sum - v_out) + Cp·v_sum
    with G the pseudo-resistors' conductance, is linear in Cf/Cin, Cp/Cin and G/Cin, which least
    squares over charge_band gives. The OTA's gain is -v_out/v_sum, so T = β·a with
    β = Cf/(Cin + Cf + Cp), and 1/T = (1 + s/ωp)/T0 is linear in s. The high-pass corner comes
    from the ratio of that transfer to the data below highpass_below_hz. Raises ModelError when
    the fitted magnitude is more than 0.2 dB off anywhere in the check band.
    """
    frequency = _grid(frequency, "input amplifier frequency", 8)
    h = _column(h, "input amplifier transfer", frequency.size, complex)
    inputs = _column(inputs, "input amplifier inputs", frequency.size, complex)
    summing = _column(summing, "input amplifier summing nodes", frequency.size, complex)
    _spans(frequency, *charge_band, "the input amplifier's data")
    _spans(frequency, *check, "the input amplifier's data")
    if np.any(h == 0) or np.any(summing == 0):
        raise ModelError("the input amplifier's output or summing nodes are zero at a point")

    # capacitor ratios from the charge, with the pseudo-resistor's conductance across Cf
    used = (frequency >= charge_band[0] * (1 - 1e-9)) & (frequency <= charge_band[1] * (1 + 1e-9))
    across = summing[used] - h[used]
    basis = np.stack([across, summing[used], across / _s(frequency[used])], axis=1)
    target = inputs[used] - summing[used]
    (feedback, parasitic, _), *_ = np.linalg.lstsq(np.concatenate([basis.real, basis.imag]),
                                                   np.concatenate([target.real, target.imag]), rcond=None)
    if not (feedback > 0 and parasitic >= 0):
        raise ModelError(f"the summing nodes give Cf/Cin {feedback:.4g} and Cp/Cin {parasitic:.4g}")
    noise_gain = 1 + feedback + parasitic

    # loop gain, one pole
    s = _s(frequency[used])
    inverse = 1 / (-(feedback / noise_gain) * h[used] / summing[used])
    dc = 1 / np.mean(inverse.real)
    pole_hz = 1 / (dc * np.sum(inverse.imag * s.imag) / np.sum(s.imag ** 2)) / (2 * np.pi)
    if not (dc > 0 and pole_hz > 0):
        raise ModelError(f"the loop gain fits {dc:.4g} with a pole at {pole_hz:.4g} Hz")

    # sign of the gain from the data, then the high-pass corner
    gain = -1 / feedback if np.real(h[used][0]) < 0 else 1 / feedback
    low = frequency < highpass_below_hz
    if np.count_nonzero(low) < 3:
        raise ModelError(f"fewer than 3 points below {highpass_below_hz:g} Hz for the high-pass corner")
    ratio = input_amplifier(frequency[low], gain, dc, pole_hz, 0.0) / h[low] - 1
    inverse_s = 1 / _s(frequency[low])
    highpass_hz = float(np.real(np.sum(np.conj(inverse_s) * ratio)) / np.sum(np.abs(inverse_s) ** 2) / (2 * np.pi))
    if highpass_hz < 0:
        raise ModelError(f"the input amplifier's high-pass corner fits {highpass_hz:.4g} Hz")

    fitted = {"gain": float(gain), "loop_dc": float(dc), "loop_pole_hz": float(pole_hz),
              "highpass_hz": highpass_hz, "noise_gain": float(noise_gain)}
    inside = (frequency >= check[0] * (1 - 1e-9)) & (frequency <= check[1] * (1 + 1e-9))
    worst = _worst_db(input_amplifier(frequency[inside], gain, dc, pole_hz, highpass_hz), h[inside])
    if worst > FIT_LIMIT_DB:
        raise ModelError(f"the input amplifier fit is {worst:.3f} dB off its data, more than {FIT_LIMIT_DB} dB")
    return fitted


def fit_lowpass(frequency, h, low_hz=100.0, span=3.0, iterations=8):
    """Gain, cutoff_hz and q from complex .ac data of the filter.

    K·ω0² = H·(s² + s·ω0/Q + ω0²) is linear in K·ω0², ω0/Q and ω0². The rows are reweighted by the
    last fit's denominator and |H| (Sanathanan-Koerner), so the error that is minimised is the
    relative error of H. Points from the start of the data to span times the cutoff are fitted.
    Raises ModelError when the magnitude is more than 0.2 dB off anywhere from low_hz to span
    times the cutoff.
    """
    frequency = _grid(frequency, "filter frequency", 8)
    h = _column(h, "filter transfer", frequency.size, complex)
    if np.any(h == 0):
        raise ModelError("the filter's transfer is zero at a point")
    magnitude = np.abs(h)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if not below.size:
        raise ModelError("the filter's data never fall 3 dB below their first point")
    guess = frequency[below[0]]

    w0 = 2 * np.pi * guess
    terms = (w0 ** 2, w0 * np.sqrt(2))
    for _ in range(iterations):
        used = frequency <= span * guess
        s, data = _s(frequency[used]), h[used]
        weight = 1 / np.abs((s ** 2 + s * terms[1] + terms[0]) * data)
        basis = np.stack([np.ones_like(s), -data * s, -data], axis=1) * weight[:, None]
        target = data * s ** 2 * weight
        rows = np.concatenate([basis.real, basis.imag])
        (numerator, damping, square), *_ = np.linalg.lstsq(rows, np.concatenate([target.real, target.imag]), rcond=None)
        if not (square > 0 and damping > 0):
            raise ModelError("the filter's data fit no stable second-order low-pass")
        terms = (square, damping)
        guess = np.sqrt(square) / (2 * np.pi)

    cutoff_hz = float(np.sqrt(square) / (2 * np.pi))
    q = float(np.sqrt(square) / damping)
    gain = float(numerator / square)
    _spans(frequency, low_hz, span * cutoff_hz, "the filter's data")
    inside = (frequency >= low_hz * (1 - 1e-9)) & (frequency <= span * cutoff_hz)
    worst = _worst_db(lowpass(frequency[inside], gain, cutoff_hz, q), h[inside])
    if worst > FIT_LIMIT_DB:
        raise ModelError(f"the filter fit is {worst:.3f} dB off its data, more than {FIT_LIMIT_DB} dB")
    return {"gain": gain, "cutoff_hz": cutoff_hz, "q": q}


def fit_noise(frequency, density, noise_gain, band=BAND_HZ):
    """White level and flicker corner of the input amplifier from its input-referred density.

    density² = (white·noise_gain)²·(1 + corner/f) is linear in 1/f, and is fitted by least squares
    relative to each point's density² on the band. A slightly negative corner from a flat density
    is set to zero. Raises ModelError when the fitted noise integrated over the band is more than
    0.2 dB off the data's.
    """
    frequency = _grid(frequency, "noise frequency", 3)
    density = _column(density, "input amplifier density", frequency.size)
    if not (np.isfinite(noise_gain) and noise_gain > 0):
        raise ModelError(f"noise gain {noise_gain!r} is not a positive number")
    if np.any(density <= 0):
        raise ModelError("the input amplifier's density must be positive")
    _spans(frequency, *band, "the noise data")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise ModelError("the noise data have fewer than 3 points in the band")

    power = density[inside] ** 2
    rows = np.stack([np.ones(power.size), 1 / frequency[inside]], axis=1) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(rows, np.ones(power.size), rcond=None)
    if white_power <= 0:
        raise ModelError("the input amplifier's density fits no positive white level")
    white = float(np.sqrt(white_power) / noise_gain)
    corner_hz = float(max(flicker / white_power, 0.0))

    fitted = integrate(frequency, input_amplifier_noise(frequency, white, corner_hz, noise_gain), *band)
    measured = integrate(frequency, density, *band)
    error = abs(20 * np.log10(fitted / measured))
    if error > NOISE_LIMIT_DB:
        raise ModelError(f"the fitted noise is {error:.3f} dB off the data's, more than {NOISE_LIMIT_DB} dB")
    return {"white": white, "corner_hz": corner_hz}


@dataclass
class Hd3Fit:
    """Coefficient of hd3(), the free slope of the log-log fit, the amplitudes (Vpp) that the
    coefficient comes from, and whether it is only an upper bound."""

    coefficient: float
    slope: float | None
    fitted: list
    bound: bool

    @property
    def status(self):
        if not self.bound:
            return "fitted"
        return "bound" if self.fitted else "at floor"


def _distortion_data(amplitudes, ratios, floor, minimum=3):
    amplitudes = _column(amplitudes, "distortion amplitudes")
    ratios = _column(ratios, "distortion ratios", amplitudes.size)
    if amplitudes.size < minimum:
        raise ModelError(f"{amplitudes.size} distortion amplitudes, fewer than {minimum}")
    if np.any(amplitudes <= 0) or np.unique(amplitudes).size != amplitudes.size:
        raise ModelError("distortion amplitudes must be positive and distinct")
    if np.any(ratios < 0):
        raise ModelError("a distortion ratio is negative")
    if isinstance(floor, bool) or not isinstance(floor, (int, float, np.floating)) or not (np.isfinite(floor) and floor > 0):
        raise ModelError(f"distortion floor {floor!r} is not a positive number")
    order = np.argsort(amplitudes)
    return amplitudes[order], ratios[order], ratios[order] >= floor * 10 ** (ABOVE_FLOOR_DB / 20)


def fit_hd3(amplitudes, ratios, floor):
    """Coefficient of hd3() from the HD3 ratios of three or more amplitudes (Vpp) that all stand at
    least 20 dB above the floor (measured on a linear stand-in).

    The coefficient comes from a log-log fit with the slope held at 2. ModelError is raised when a
    point is not clear of the floor, when the free slope lies outside 2 ± 0.15 (40 dB a decade
    within 3 dB), or when a point lies more than 1 dB off the fitted cube, so that three scattered
    points whose slope happens to be near 2 are not taken for a cube.
    """
    amplitudes, ratios, clear = _distortion_data(amplitudes, ratios, floor)
    if not clear.all():
        low = ", ".join(f"{value * 1e3:g}" for value in amplitudes[~clear])
        raise ModelError(f"the distortion at {low} mVpp is within {ABOVE_FLOOR_DB:.0f} dB of the floor")
    x, y = np.log10(amplitudes), np.log10(ratios)
    slope = float(np.polyfit(x, y, 1)[0])
    if abs(slope - 2) > SLOPE_TOLERANCE:
        raise ModelError(f"the distortion rises {20 * slope:.1f} dB a decade, not 40 within {20 * SLOPE_TOLERANCE:.0f}")
    intercept = np.mean(y - 2 * x)
    worst = float(np.max(np.abs(20 * (y - 2 * x - intercept))))
    if worst > CUBE_RESIDUAL_DB:
        raise ModelError(f"a step lies {worst:.2f} dB off the cube, more than {CUBE_RESIDUAL_DB:g} dB")
    return Hd3Fit(float(10 ** intercept), slope, [float(value) for value in amplitudes], False)


def fit_ladder(amplitudes, ratios, floor, window=3):
    """Coefficient of hd3() from a ladder of amplitudes (Vpp) up to full scale.

    The cube is fitted on the highest window of consecutive steps that all stand 20 dB above the
    floor and rise at 40 dB a decade within 3 dB (fit_hd3). Where no window does, the coefficient
    is the largest HD3/A² over every step clear of the floor, so hd3() bounds each of them, and it
    is flagged as a bound. The lowest step is never taken as the floor. With no step clear, the
    bound is the larger of the floor and the ratio at the largest amplitude. Returns the fit and
    the reason for each window refused, highest first.
    """
    amplitudes, ratios, clear = _distortion_data(amplitudes, ratios, floor, window)
    refused = []
    for start in range(amplitudes.size - window, -1, -1):
        steps = slice(start, start + window)
        try:
            return fit_hd3(amplitudes[steps], ratios[steps], floor), refused
        except ModelError as error:
            refused.append(f"{amplitudes[start] * 1e3:g} mVpp: {error}")
    if not clear.any():
        return Hd3Fit(float(max(floor, ratios[-1]) / amplitudes[-1] ** 2), None, [], True), refused
    coefficients = ratios[clear] / amplitudes[clear] ** 2
    return Hd3Fit(float(coefficients.max()), None, [float(value) for value in amplitudes[clear]], True), refused


# stored form

BLOCK_KEYS = {
    "lna": ("gain", "loop_dc", "loop_pole_hz", "highpass_hz", "white", "corner_hz", "noise_gain"),
    "filter": ("gain", "cutoff_hz", "q"),
}


def _number(value, name, minimum=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    if positive and value <= 0 or minimum is not None and value < minimum:
        raise ModelError(f"{name} is {value!r}, out of range")
    return float(value)


def _key(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"{where} has no {key}")
    return table[key]


def _hd3_form(table, where):
    if isinstance(table, Hd3Fit):
        table = asdict(table)
    slope = _key(table, "slope", where)
    fitted = _key(table, "fitted", where)
    bound = _key(table, "bound", where)
    if not isinstance(fitted, list) or not isinstance(bound, bool):
        raise ModelError(f"{where} is garbled")
    if not bound and (slope is None or not fitted):
        raise ModelError(f"{where} is fitted without a slope or amplitudes")
    return {"coefficient": _number(_key(table, "coefficient", where), f"{where}.coefficient", positive=True),
            "slope": None if slope is None else _number(slope, f"{where}.slope"),
            "fitted": [_number(value, f"{where}.fitted", positive=True) for value in fitted],
            "bound": bound}


def checked_parameters(parameters, distortion=True):
    """The parameters of one corner's model in their stored form, or ModelError. Without
    distortion the cubic terms, floor and full scale are neither needed nor kept."""
    corner = _key(parameters, "corner", "the model")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"corner {corner!r} is not a name")
    form = {"corner": corner}
    for block, keys in BLOCK_KEYS.items():
        table = _key(parameters, block, "the model")
        form[block] = {key: _number(_key(table, key, block), f"{block}.{key}") for key in keys}
        if distortion:
            form[block]["hd3"] = _hd3_form(_key(table, "hd3", block), f"{block}.hd3")
    lna, stage = form["lna"], form["filter"]
    if lna["gain"] == 0 or stage["gain"] == 0:
        raise ModelError("a block's gain is zero")
    for name, value in (("lna.loop_dc", lna["loop_dc"]), ("lna.loop_pole_hz", lna["loop_pole_hz"]),
                        ("lna.noise_gain", lna["noise_gain"]),
                        ("filter.cutoff_hz", stage["cutoff_hz"]), ("filter.q", stage["q"])):
        _number(value, name, positive=True)
    for name in ("highpass_hz", "white", "corner_hz"):
        _number(lna[name], f"lna.{name}", minimum=0)

    noise = _key(parameters, "noise", "the model")
    frequency = _grid(_key(noise, "frequency", "noise"), "noise.frequency")
    output = _column(_key(noise, "filter_output", "noise"), "noise.filter_output", frequency.size)
    if np.any(output < 0):
        raise ModelError("noise.filter_output holds a negative density")
    form["noise"] = {"frequency": frequency.tolist(), "filter_output": output.tolist()}
    if distortion:
        form["floor"] = _number(_key(parameters, "floor", "the model"), "floor", positive=True)
        form["full_scale_vpp"] = _number(_key(parameters, "full_scale_vpp", "the model"), "full_scale_vpp",
                                         positive=True)
    return form


def write_parameters(path, parameters):
    """Checks one corner's parameters and writes them as JSON."""
    form = checked_parameters(parameters)
    with open(path, "w") as file:
        json.dump(form, file, indent=1)
        file.write("\n")


def read_parameters(path):
    """One corner's parameters from JSON, or ModelError for a missing or garbled file."""
    try:
        with open(path) as file:
            parameters = json.load(file)
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read the model {path}: {error}") from None
    return checked_parameters(parameters)


class Model:
    """One corner's channel from its fitted parameters."""

    def __init__(self, parameters, distortion=True):
        self.parameters = checked_parameters(parameters, distortion)
        self.distortion = distortion
        self.corner = self.parameters["corner"]
        lna, stage = self.parameters["lna"], self.parameters["filter"]
        self.h_lna = partial(input_amplifier, gain=lna["gain"], loop_dc=lna["loop_dc"],
                             loop_pole_hz=lna["loop_pole_hz"], highpass_hz=lna["highpass_hz"])
        self.h_filter = partial(lowpass, gain=stage["gain"], cutoff_hz=stage["cutoff_hz"], q=stage["q"])
        self.floor = self.parameters.get("floor")
        self.full_scale_vpp = self.parameters.get("full_scale_vpp")

    @classmethod
    def read(cls, path):
        return cls(read_parameters(path))

    def transfer(self, frequency):
        return self.h_lna(frequency) * self.h_filter(frequency)

    def cutoff_khz(self):
        """Where the gain falls to 1/√2 of its 1 kHz value, found by bisection above 1 kHz."""
        reference = abs(self.transfer(TONE_HZ)) / np.sqrt(2)
        grid = np.geomspace(TONE_HZ, 1e3 * TONE_HZ, 601)
        below = np.nonzero(np.abs(self.transfer(grid)) < reference)[0]
        if not below.size:
            raise ModelError("the model's gain never falls 3 dB below its 1 kHz value")
        low, high = np.log(grid[below[0] - 1]), np.log(grid[below[0]])
        for _ in range(60):
            middle = (low + high) / 2
            if abs(self.transfer(np.exp(middle))) < reference:
                high = middle
            else:
                low = middle
        return float(np.exp((low + high) / 2) / 1e3)

    def noise_density(self):
        """Grid and input-referred density of the channel."""
        lna, noise = self.parameters["lna"], self.parameters["noise"]
        frequency = np.array(noise["frequency"])
        lna_density = input_amplifier_noise(frequency, lna["white"], lna["corner_hz"], lna["noise_gain"])
        density = channel_noise(frequency, lna_density, noise["filter_output"], self.h_lna(frequency),
                                self.h_filter(frequency))
        return frequency, density

    def noise_vrms(self, band=BAND_HZ):
        frequency, density = self.noise_density()
        try:
            return integrate(frequency, density, *band)
        except RecordError as error:
            raise ModelError(f"model noise: {error}") from None

    def dr_db(self, signal_rms=SIGNAL_RMS):
        return dynamic_range_db(self.noise_vrms(), signal_rms)

    def coefficients(self):
        if not self.distortion:
            raise ModelError("this model was read without its distortion terms")
        return self.parameters["lna"]["hd3"]["coefficient"], self.parameters["filter"]["hd3"]["coefficient"]

    def hd3(self, amplitude_vpp, frequency=TONE_HZ):
        return channel_hd3(amplitude_vpp, frequency, *self.coefficients(), self.h_lna, self.h_filter)

    def thd_db(self, amplitude_vpp, frequency=TONE_HZ):
        """THD is HD3 alone, because the channel is fully differential and its even harmonics cancel."""
        return 20 * np.log10(self.hd3(amplitude_vpp, frequency))

    def bound(self):
        """True when a block's distortion is only a bound, so THD is an upper bound."""
        self.coefficients()
        return self.parameters["lna"]["hd3"]["bound"] or self.parameters["filter"]["hd3"]["bound"]

    def gain_db(self, amplitude_vpp=0.0, frequency=TONE_HZ):
        """Gain at an input amplitude (Vpp), small-signal at zero, which needs no distortion terms."""
        if not np.any(amplitude_vpp):
            small = np.abs(self.transfer(frequency)) * np.ones(np.shape(amplitude_vpp))
            return 20 * np.log10(small)
        return 20 * np.log10(channel_gain(amplitude_vpp, frequency, *self.coefficients(), self.h_lna, self.h_filter))
