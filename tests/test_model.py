import json

import numpy as np
import pytest

from mairo.model import (Hd3Fit, Model, ModelError, channel_gain, channel_hd3, channel_noise, dynamic_range_db,
                         fit_hd3, fit_input_amplifier, fit_ladder, fit_lowpass, fit_noise, hd3, input_amplifier,
                         input_amplifier_noise, lowpass, read_parameters, write_parameters)
from mairo.noise import integrate
from mairo.spectrum import RecordError, harmonics

BUTTERWORTH = 1 / np.sqrt(2)
BAND = np.linspace(300, 7500, 721)
WIDE = np.geomspace(10, 1e6, 161)
AMPLIFIER = np.geomspace(1e-3, 1e6, 361)


def parameters(**changes):
    frequency = np.linspace(300, 7500, 145)
    form = {
        "corner": "tt",
        "lna": {"gain": 20.0, "loop_dc": 1000.0, "loop_pole_hz": 30.0, "highpass_hz": 0.5, "white": 25e-9, "corner_hz": 200.0,
                "noise_gain": 1.2,
                "hd3": {"coefficient": 5e-3, "slope": 2.01, "fitted": [0.04, 0.08, 0.12], "bound": False}},
        "filter": {"gain": 2.0, "cutoff_hz": 7.6e3, "q": BUTTERWORTH,
                   "hd3": {"coefficient": 1.25e-3, "slope": 1.98, "fitted": [0.04, 0.08, 0.12], "bound": False}},
        "noise": {"frequency": frequency.tolist(),
                  "filter_output": (100e-9 * np.abs(lowpass(frequency, 2.0, 7.6e3, BUTTERWORTH))).tolist()},
        "floor": 1e-7,
        "full_scale_vpp": 0.12,
    }
    form.update(changes)
    return form


# noise referred through both transfers

def test_filter_noise_is_referred_through_its_own_gain():
    h_filter = lowpass(BAND, 2.0, 7.5e3, BUTTERWORTH)
    h_lna = input_amplifier(BAND, 20.0, 1e15, 1e9, 0.0)
    density = channel_noise(BAND, input_amplifier_noise(BAND, 0.0, 200.0, 1.2), 400e-9 * np.abs(h_filter),
                            h_lna, h_filter)
    assert integrate(BAND, density, 300, 7500) == pytest.approx(1.697e-6, rel=1e-3)


def test_filter_noise_over_a_finite_loop_gain():
    h_filter = lowpass(BAND, 2.0, 7.5e3, BUTTERWORTH)
    h_lna = input_amplifier(BAND, 20.0, 30.0, 30e3, 0.5)
    density = channel_noise(BAND, np.zeros_like(BAND), 400e-9 * np.abs(h_filter), h_lna, h_filter)
    # 1/|T/(1+T)|² = (1 + 1/T0)² + (f/(T0·fp))², and the high-pass adds (0.5 Hz/f)², integrated in closed form
    expected = 400e-9 / 20 * np.sqrt((1 + 1 / 30) ** 2 * 7200 + (7500 ** 3 - 300 ** 3) / (3 * (30 * 30e3) ** 2)
                                     + 0.25 * (1 / 300 - 1 / 7500) * (1 + 1 / 30) ** 2)
    assert integrate(BAND, density, 300, 7500) == pytest.approx(expected, rel=1e-3)


def test_noise_adds_in_power():
    ones = np.ones_like(BAND)
    density = channel_noise(BAND, 3e-9 * ones, 80e-9 * ones, 10 * ones, -2 * ones)
    assert density == pytest.approx(5e-9 * ones, rel=1e-12)


def test_input_amplifier_noise_corner():
    assert input_amplifier_noise([200.0, 1e9], 25e-9, 200.0, 1.2) == pytest.approx([30e-9 * np.sqrt(2), 30e-9])


def test_dynamic_range():
    assert dynamic_range_db(14.1e-6) == pytest.approx(60.0)
    assert dynamic_range_db(4e-6, 14.1e-3) == pytest.approx(70.94, abs=0.01)
    with pytest.raises(ModelError):
        dynamic_range_db(0.0)


# transfers and their fits

def test_butterworth_is_3_db_down_at_its_cutoff():
    assert abs(lowpass(7.5e3, 2.0, 7.5e3, BUTTERWORTH)) == pytest.approx(2 / np.sqrt(2), rel=1e-12)
    assert abs(lowpass(75e3, 2.0, 7.5e3, BUTTERWORTH)) == pytest.approx(2e-2, rel=1e-3)
    assert lowpass(1.0, -2.0, 7.5e3, BUTTERWORTH).real == pytest.approx(-2.0)


def test_input_amplifier_transfer():
    loop = 30 / (1 + 1j * 1e3 / 30e3)
    closed = loop / (1 + loop)
    assert abs(input_amplifier(1e3, 20.0, 30.0, 30e3, 0.5)) == pytest.approx(
        20 * abs(closed) * 1e3 / np.hypot(1e3, 0.5), rel=1e-9)
    assert abs(input_amplifier(0.5, 20.0, 1e6, 1e9, 0.5)) == pytest.approx(20 / np.sqrt(2), rel=1e-4)
    # inverting: 180 degrees, less the closed loop's lag, plus the high-pass lead
    expected = 180 + np.degrees(np.angle(closed)) + np.degrees(np.arctan(0.5 / 1e3))
    assert np.angle(input_amplifier(1e3, -20.0, 30.0, 30e3, 0.5), deg=True) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("gain, cutoff, q", [(2.0, 7.6e3, BUTTERWORTH), (-2.0, 6.8e3, 0.65), (1.9, 8.1e3, 0.8)])
def test_lowpass_fit_returns_its_parameters(gain, cutoff, q):
    fitted = fit_lowpass(WIDE, lowpass(WIDE, gain, cutoff, q))
    assert fitted["gain"] == pytest.approx(gain, rel=1e-3)
    assert fitted["cutoff_hz"] == pytest.approx(cutoff, rel=1e-3)
    assert fitted["q"] == pytest.approx(q, rel=1e-3)


def amplifier_nodes(frequency, feedback, parasitic, dc, pole_hz, highpass_hz):
    """Output, inputs and summing nodes of a capacitive amplifier for a unit input, from its node
    equation with a pseudo-resistor of conductance Cf·ωhp across Cf (Cin = 1)."""
    s = 2j * np.pi * frequency
    beta = feedback / (1 + feedback + parasitic)
    gain = dc / (1 + s / (2 * np.pi * pole_hz)) / beta
    across = feedback * (1 + 2 * np.pi * highpass_hz / s)
    summing = 1 / (1 + parasitic + across * (1 + gain))
    return -gain * summing, np.ones_like(s), summing


@pytest.mark.parametrize("feedback, parasitic, dc, pole, highpass", [
    (0.05, 0.2, 30.0, 30e3, 0.5), (0.05, 0.0, 25.0, 60e3, 0.01), (1 / 18, 0.3, 45.0, 20e3, 2.0)])
def test_input_amplifier_fit_returns_its_parameters(feedback, parasitic, dc, pole, highpass):
    fitted = fit_input_amplifier(AMPLIFIER, *amplifier_nodes(AMPLIFIER, feedback, parasitic, dc, pole, highpass))
    assert fitted["gain"] == pytest.approx(-1 / feedback, rel=1e-3)
    assert fitted["noise_gain"] == pytest.approx(1 + feedback + parasitic, rel=1e-3)
    assert fitted["loop_dc"] == pytest.approx(dc, rel=1e-3)
    assert fitted["loop_pole_hz"] == pytest.approx(pole, rel=1e-3)
    # the corner seen at the output is that of Cf and the pseudo-resistor times T0/(1 + T0)
    assert fitted["highpass_hz"] == pytest.approx(highpass * dc / (1 + dc), rel=5e-3)


def test_input_amplifier_fit_keeps_the_sign():
    output, inputs, summing = amplifier_nodes(AMPLIFIER, 0.05, 0.2, 30.0, 30e3, 0.5)
    assert fit_input_amplifier(AMPLIFIER, -output, -inputs, -summing)["gain"] == pytest.approx(20.0, rel=1e-3)


def test_two_cin_units_left_out_lower_the_gain():
    full = fit_input_amplifier(AMPLIFIER, *amplifier_nodes(AMPLIFIER, 1 / 20, 0.2, 30.0, 30e3, 0.5))
    short = fit_input_amplifier(AMPLIFIER, *amplifier_nodes(AMPLIFIER, 1 / 18, 0.2 * 20 / 18, 30.0, 30e3, 0.5))
    assert 20 * np.log10(abs(short["gain"] / full["gain"])) == pytest.approx(20 * np.log10(18 / 20), abs=1e-6)


def test_a_second_pole_inside_the_band_fails_the_fit():
    output, inputs, summing = amplifier_nodes(AMPLIFIER, 0.05, 0.2, 30.0, 30e3, 0.5)
    with pytest.raises(ModelError):
        fit_input_amplifier(AMPLIFIER, output / (1 + 1j * AMPLIFIER / 10e3), inputs, summing)


@pytest.mark.parametrize("where", [0, -1])
def test_a_bad_point_at_either_end_of_the_check_fails(where):
    inside = np.nonzero((WIDE >= 100) & (WIDE <= 20e3))[0]
    h = lowpass(WIDE, 2.0, 7.6e3, BUTTERWORTH)
    h[inside[where]] *= 1.05
    with pytest.raises(ModelError, match="dB off"):
        fit_lowpass(WIDE, h)
    output, inputs, summing = amplifier_nodes(AMPLIFIER, 0.05, 0.2, 30.0, 30e3, 0.5)
    inside = np.nonzero((AMPLIFIER >= 100) & (AMPLIFIER <= 20e3))[0]
    output[inside[where]] *= 1.05
    with pytest.raises(ModelError, match="dB off"):
        fit_input_amplifier(AMPLIFIER, output, inputs, summing)


def test_noise_fit_returns_white_and_corner():
    frequency = np.linspace(300, 7500, 721)
    fitted = fit_noise(frequency, input_amplifier_noise(frequency, 25e-9, 200.0, 1.2), 1.2)
    assert fitted["white"] == pytest.approx(25e-9, rel=1e-6)
    assert fitted["corner_hz"] == pytest.approx(200.0, rel=1e-6)


def test_noise_fit_keeps_to_its_band():
    frequency = np.geomspace(10, 1e5, 401)
    density = input_amplifier_noise(frequency, 25e-9, 200.0, 1.2) * np.where(frequency < 250, 3.0, 1.0)
    assert fit_noise(frequency, density, 1.2)["white"] == pytest.approx(25e-9, rel=1e-6)


def test_noise_of_the_wrong_shape_fails_the_fit():
    frequency = np.linspace(300, 7500, 721)
    density = 30e-9 * np.where(frequency < 2000, 1.0, 0.5)
    with pytest.raises(ModelError, match="dB off"):
        fit_noise(frequency, density, 1.2)


# distortion

def cubic_hd3(a1, a3, vpp):
    time = np.linspace(0, 4e-3, 16001)
    x = vpp / 2 * np.sin(2 * np.pi * 1e3 * time)
    amplitudes = harmonics(time, a1 * x + a3 * x ** 3, 1e3, periods=4)
    return amplitudes[2] / amplitudes[0]


def test_cubic_gives_a3_x_squared_over_4_a1():
    a1, a3 = 20.0, -0.8
    peak = 0.02
    assert cubic_hd3(a1, a3, 2 * peak) == pytest.approx(abs(a3) * peak ** 2 / (4 * a1), rel=1e-3)
    assert hd3(2 * peak, abs(a3) / (16 * a1)) == pytest.approx(abs(a3) * peak ** 2 / (4 * a1))


def test_hd3_fit_returns_the_coefficient_of_a_cubic():
    a1, a3 = 20.0, -0.8
    amplitudes = np.array([0.01, 0.04, 0.12])
    ratios = [cubic_hd3(a1, a3, vpp) for vpp in amplitudes]
    fitted = fit_hd3(amplitudes, ratios, 1e-9)
    assert fitted.coefficient == pytest.approx(abs(a3) / (16 * a1), rel=1e-3)
    assert fitted.slope == pytest.approx(2.0, abs=0.01)
    assert fitted.fitted == pytest.approx(amplitudes)
    assert not fitted.bound and fitted.status == "fitted"


def test_compression_matches_the_cubic():
    a1, a3, vpp = 20.0, -0.8, 0.12
    time = np.linspace(0, 4e-3, 16001)
    x = vpp / 2 * np.sin(2 * np.pi * 1e3 * time)
    fundamental = harmonics(time, a1 * x + a3 * x ** 3, 1e3, periods=4)[0]
    flat = lambda frequency: np.ones_like(np.asarray(frequency, dtype=float)) * a1
    gain = channel_gain(vpp, 1e3, abs(a3) / (16 * a1), 1e-30, flat, lambda frequency: 1.0)
    assert gain == pytest.approx(fundamental / (vpp / 2), rel=1e-6)
    assert gain < a1


def test_a_slope_of_3_fails():
    amplitudes = np.array([0.02, 0.05, 0.12])
    with pytest.raises(ModelError, match="dB a decade"):
        fit_hd3(amplitudes, 1e-3 * amplitudes ** 3, 1e-12)


def test_a_slope_just_inside_the_tolerance_passes():
    amplitudes = np.array([0.028, 0.04, 0.056])
    assert fit_hd3(amplitudes, 1e-3 * amplitudes ** 2.14, 1e-9).slope == pytest.approx(2.14)
    with pytest.raises(ModelError, match="dB a decade"):
        fit_hd3(amplitudes, 1e-3 * amplitudes ** 1.84, 1e-9)


def test_scattered_points_with_a_slope_near_2_are_no_cube():
    # three steps under a solver residue whose free slope is 37.3 dB a decade
    amplitudes = np.array([0.01, 0.014, 0.02])
    with pytest.raises(ModelError, match="off the cube"):
        fit_hd3(amplitudes, 10 ** (np.array([-145.96, -155.03, -135.02]) / 20), 1e-12)


@pytest.mark.parametrize("step_db, fits", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_the_cube_residual_edge(step_db, fits):
    # the middle of five points moved by 1.25 times step_db lies step_db off the refitted cube
    amplitudes = np.array([0.02, 0.028, 0.04, 0.056, 0.08])
    ratios = 0.0064 * amplitudes ** 2 * 10 ** (np.array([0, 0, 1.25 * step_db, 0, 0]) / 20)
    if fits:
        assert fit_hd3(amplitudes, ratios, 1e-12).coefficient > 0
    else:
        with pytest.raises(ModelError, match="off the cube"):
            fit_hd3(amplitudes, ratios, 1e-12)


def test_a_point_near_the_floor_fails_a_window():
    amplitudes = np.array([0.01, 0.04, 0.12])
    with pytest.raises(ModelError, match="within 20 dB of the floor"):
        fit_hd3(amplitudes, [9e-7, 0.0064 * 0.04 ** 2, 0.0064 * 0.12 ** 2], 1e-7)


# a ladder of half-octave steps up to full scale, as the model bench runs it
LADDER = np.array([0.005, 0.007, 0.01, 0.014, 0.02, 0.028, 0.04, 0.056, 0.1])


def test_a_ladder_that_follows_the_cube_is_fitted_on_its_highest_window():
    ratios = 0.0064 * LADDER ** 2
    ratios[-1] *= 0.5
    fitted, refused = fit_ladder(LADDER, ratios, 1e-12)
    assert not fitted.bound and fitted.status == "fitted"
    assert fitted.fitted == pytest.approx([0.028, 0.04, 0.056])
    assert fitted.coefficient == pytest.approx(0.0064, rel=1e-9)
    assert fitted.slope == pytest.approx(2.0, abs=1e-9)
    assert len(refused) == 1 and refused[0].startswith("40 mVpp")


def test_the_order_of_the_steps_does_not_matter():
    ratios = 0.0064 * LADDER ** 2
    ratios[-1] *= 0.5
    forward, _ = fit_ladder(LADDER, ratios, 1e-12)
    backward, _ = fit_ladder(LADDER[::-1], ratios[::-1], 1e-12)
    assert backward == forward


def ladder_off_the_cube():
    """The filter at ff: a residue near -140 dB under the bottom steps, a fifth-order term over the
    top, and the largest HD3/A² at 7 mVpp."""
    db = np.array([-148.0, -141.0, -143.0, -141.5, -139.0, -135.4, -128.5, -122.4, -116.0])
    return 10 ** (db / 20)


def test_a_ladder_off_the_cube_gives_the_largest_ratio_as_a_bound():
    ratios = ladder_off_the_cube()
    fitted, refused = fit_ladder(LADDER, ratios, 1e-12)
    assert fitted.bound and fitted.status == "bound" and fitted.slope is None
    assert len(refused) == LADDER.size - 2
    assert fitted.fitted == pytest.approx(LADDER)
    assert fitted.coefficient == pytest.approx(10 ** (-141.0 / 20) / 0.007 ** 2, rel=1e-9)
    assert np.all(hd3(LADDER, fitted.coefficient) >= ratios * (1 - 1e-12))


def test_the_bound_takes_the_largest_ratio_wherever_it_lies():
    ratios = ladder_off_the_cube()
    ratios[-1] = 10 ** (-80.0 / 20)
    fitted, _ = fit_ladder(LADDER, ratios, 1e-12)
    assert fitted.bound
    assert fitted.coefficient == pytest.approx(10 ** (-80.0 / 20) / 0.1 ** 2, rel=1e-9)
    assert np.all(hd3(LADDER, fitted.coefficient) >= ratios * (1 - 1e-12))


def test_a_lowest_step_that_follows_the_cube_is_kept():
    # slower than the cube everywhere, so the lowest step has the largest HD3/A²
    db = np.array([-133.0, -129.0, -125.5, -121.0, -116.5, -113.0, -110.0, -107.5, -104.0])
    ratios = 10 ** (db / 20)
    fitted, _ = fit_ladder(LADDER, ratios, 10 ** (-160.0 / 20))
    assert fitted.bound
    assert fitted.fitted[0] == pytest.approx(0.005)
    assert fitted.coefficient == pytest.approx(10 ** (-133.0 / 20) / 0.005 ** 2, rel=1e-9)
    assert np.all(hd3(LADDER, fitted.coefficient) >= ratios * (1 - 1e-12))


def test_steps_under_the_floor_are_left_out_of_the_bound():
    ratios = ladder_off_the_cube()
    floor = 10 ** (-162.0 / 20)
    fitted, _ = fit_ladder(LADDER, ratios, floor)
    # -141 dB at 7 mVpp stands 21 dB above the floor and -143 dB at 10 mVpp 19 dB
    assert fitted.bound and 0.007 in fitted.fitted and 0.01 not in fitted.fitted
    fitted, _ = fit_ladder(LADDER, ratios, 10 ** (-160.5 / 20))
    assert fitted.fitted == pytest.approx(LADDER[[4, 5, 6, 7, 8]])
    assert fitted.coefficient == pytest.approx(10 ** (-139.0 / 20) / 0.02 ** 2, rel=1e-9)


def test_a_cubic_window_under_the_floor_is_not_fitted():
    ratios = 0.0064 * LADDER ** 2
    ratios[6:] *= [1.5, 2.3, 8.0]
    floor = ratios[4] / 10 ** (19.0 / 20)
    fitted, refused = fit_ladder(LADDER, ratios, floor)
    assert fitted.bound and fitted.fitted == pytest.approx(LADDER[5:])
    assert any("of the floor" in reason for reason in refused)


def test_no_step_clear_of_the_floor_gives_the_floor_at_full_scale():
    floor = 1e-7
    fitted, _ = fit_ladder(LADDER, np.full(LADDER.size, 5e-7), floor)
    assert fitted.bound and fitted.status == "at floor" and fitted.fitted == []
    assert fitted.coefficient == pytest.approx(5e-7 / 0.1 ** 2)
    fitted, _ = fit_ladder(LADDER, np.full(LADDER.size, 5e-8), floor)
    assert fitted.coefficient == pytest.approx(1e-7 / 0.1 ** 2)


@pytest.mark.parametrize("amplitudes, ratios, floor", [
    ([0.01, 0.04], [1e-5, 1e-4], 1e-7),
    ([0.01, 0.04, np.nan], [1e-5, 1e-4, 1e-3], 1e-7),
    ([0.01, 0.04, 0.12], [1e-5, 1e-4], 1e-7),
    ([0.01, 0.04, 0.04], [1e-5, 1e-4, 1e-4], 1e-7),
    ([0.01, -0.04, 0.12], [1e-5, 1e-4, 1e-3], 1e-7),
    ([0.01, 0.04, 0.12], [1e-5, -1e-4, 1e-3], 1e-7),
    ([0.01, 0.04, 0.12], [1e-5, 1e-4, np.inf], 1e-7),
    ([0.01, 0.04, 0.12], [1e-5, 1e-4, 1e-3], 0.0),
    ([0.01, 0.04, 0.12], [1e-5, 1e-4, 1e-3], np.nan),
    ([0.01, 0.04, 0.12], [1e-5, 1e-4, 1e-3], "1e-7"),
    ([0.01, 0.04, 0.12], ["x", 1e-4, 1e-3], 1e-7),
    ([[0.01, 0.04, 0.12]], [[1e-5, 1e-4, 1e-3]], 1e-7),
])
def test_garbled_distortion_fails(amplitudes, ratios, floor):
    with pytest.raises(ModelError):
        fit_hd3(amplitudes, ratios, floor)
    with pytest.raises(ModelError):
        fit_ladder(amplitudes, ratios, floor)


def test_input_amplifier_distortion_falls_with_frequency():
    h_lna = lambda frequency: input_amplifier(frequency, 20.0, 1e12, 1e9, 0.0)
    flat = lambda frequency: lowpass(frequency, 2.0, 1e12, BUTTERWORTH)
    assert channel_hd3(0.04, 1e3, 6.25e-3, 0.0, h_lna, flat) == pytest.approx(1e-5)
    assert channel_hd3(0.04, 2e3, 6.25e-3, 0.0, h_lna, flat) == pytest.approx(0.5e-5)
    assert channel_hd3(0.04, 2e3, 0.0, 6.25e-3, h_lna, flat) == pytest.approx(1e-5)


def test_distortion_follows_the_swing_at_the_high_pass_corner():
    h_lna = lambda frequency: input_amplifier(frequency, 20.0, 1e12, 1e9, 100.0)
    flat = lambda frequency: lowpass(frequency, 2.0, 1e12, BUTTERWORTH)
    swing = 0.5 * (1 + 0.1 ** 2)
    assert channel_hd3(0.04, 100.0, 0.0, 6.25e-3, h_lna, flat) == pytest.approx(1e-5 * swing)
    assert channel_hd3(0.04, 100.0, 6.25e-3, 0.0, h_lna, flat) == pytest.approx(1e-5 * 10 * swing)


def test_filter_attenuates_the_input_amplifiers_third_harmonic():
    h_lna = lambda frequency: input_amplifier(frequency, 20.0, 1e12, 1e9, 0.0)
    h_filter = lambda frequency: lowpass(frequency, 2.0, 7.5e3, BUTTERWORTH)
    passed = abs(lowpass(7.5e3, 1, 7.5e3, BUTTERWORTH)) / abs(lowpass(2.5e3, 1, 7.5e3, BUTTERWORTH))
    assert channel_hd3(0.04, 2.5e3, 6.25e-3, 0.0, h_lna, h_filter) == pytest.approx(1e-5 / 2.5 * passed)


# the model of one corner

def test_model_figures():
    model = Model(parameters())
    h_1k = abs(input_amplifier(1e3, 20.0, 1000.0, 30.0, 0.5) * lowpass(1e3, 2.0, 7.6e3, BUTTERWORTH))
    assert model.gain_db() == pytest.approx(20 * np.log10(h_1k))
    assert model.gain_db() == pytest.approx(32.0, abs=0.05)
    cutoff = model.cutoff_khz()
    assert abs(model.transfer(cutoff * 1e3)) == pytest.approx(h_1k / np.sqrt(2), rel=1e-9)
    assert 7.0 < cutoff < 7.6
    assert model.thd_db(0.04) == pytest.approx(-100, abs=0.2)
    assert model.thd_db(0.08) == pytest.approx(model.thd_db(0.04) + 20 * np.log10(4), abs=1e-9)
    assert model.gain_db(0.12) < model.gain_db(0.04) < model.gain_db()
    assert not model.bound()


def test_model_noise_and_dynamic_range():
    model = Model(parameters())
    frequency = np.array(parameters()["noise"]["frequency"])
    lna = 30e-9 * np.sqrt(1 + 200 / frequency)
    referred = 100e-9 / np.abs(input_amplifier(frequency, 20.0, 1000.0, 30.0, 0.5))
    expected = integrate(frequency, np.sqrt(lna ** 2 + referred ** 2), 300, 7500)
    assert model.noise_vrms() == pytest.approx(expected, rel=1e-12)
    assert 2.5e-6 < model.noise_vrms() < 3.5e-6
    assert model.dr_db() == pytest.approx(20 * np.log10(14.1e-3 / expected))


def test_small_signal_figures_need_no_distortion_terms():
    form = parameters()
    for block in ("lna", "filter"):
        del form[block]["hd3"]
    del form["floor"], form["full_scale_vpp"]
    linear, full = Model(form, distortion=False), Model(parameters())
    assert linear.gain_db() == pytest.approx(full.gain_db(), abs=1e-12)
    assert linear.dr_db() == pytest.approx(full.dr_db(), abs=1e-12)
    assert linear.cutoff_khz() == pytest.approx(full.cutoff_khz(), abs=1e-9)
    with pytest.raises(ModelError):
        linear.thd_db(0.04)
    with pytest.raises(ModelError):
        linear.gain_db(0.04)
    with pytest.raises(ModelError):
        Model(form)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.json"
    form = parameters()
    form["filter"]["hd3"] = Hd3Fit(2e-3, None, [0.02, 0.04, 0.1], True)
    write_parameters(path, form)
    read = read_parameters(path)
    assert read["filter"]["hd3"] == {"coefficient": 2e-3, "slope": None, "fitted": [0.02, 0.04, 0.1], "bound": True}
    assert read["lna"]["hd3"]["bound"] is False
    assert read["filter"]["q"] == pytest.approx(BUTTERWORTH)
    assert Model.read(path).bound()
    assert not Model(parameters()).bound()


def garble(form, path, value):
    *keys, last = path
    table = form
    for key in keys:
        table = table[key]
    if value is KeyError:
        del table[last]
    else:
        table[last] = value
    return form


@pytest.mark.parametrize("path, value", [
    (("corner",), KeyError),
    (("lna", "loop_dc"), KeyError),
    (("lna", "gain"), "20"),
    (("lna", "gain"), True),
    (("lna", "gain"), 0.0),
    (("lna", "loop_pole_hz"), -30e3),
    (("filter", "q"), float("nan")),
    (("filter", "hd3"), KeyError),
    (("filter", "hd3", "coefficient"), None),
    (("filter", "hd3", "bound"), "no"),
    (("filter", "hd3", "bound"), KeyError),
    (("filter", "hd3", "slope"), None),
    (("filter", "hd3", "fitted"), []),
    (("filter", "hd3", "fitted"), 0.04),
    (("noise", "filter_output"), [1e-7, float("nan")] * 72 + [1e-7]),
    (("noise", "filter_output"), [1e-7] * 144),
    (("noise", "frequency"), list(np.linspace(7500, 300, 145))),
    (("noise", "frequency"), [300.0] * 145),
    (("floor",), KeyError),
    (("full_scale_vpp",), 0),
])
def test_garbled_parameters_fail(tmp_path, path, value):
    form = garble(parameters(), path, value)
    with pytest.raises(ModelError):
        Model(form)
    file = tmp_path / "model.json"
    file.write_text(json.dumps(form))
    with pytest.raises(ModelError):
        read_parameters(file)


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', "[1, 2]", "null"])
def test_garbled_files_fail(tmp_path, text):
    file = tmp_path / "model.json"
    file.write_text(text)
    with pytest.raises(ModelError):
        read_parameters(file)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "absent.json")


def test_noise_grid_short_of_the_band_fails():
    form = parameters()
    form["noise"] = {"frequency": [1000.0, 2000.0, 7500.0], "filter_output": [1e-7, 1e-7, 1e-7]}
    with pytest.raises(ModelError):
        Model(form).noise_vrms()


# garbled block data

def fit_amplifier_output(frequency, h):
    return fit_input_amplifier(frequency, h, np.ones(np.shape(h), dtype=complex), np.asarray(h) / 1e3)


@pytest.mark.parametrize("fit", [fit_amplifier_output, fit_lowpass])
@pytest.mark.parametrize("frequency, h", [
    ([], []),
    (WIDE, np.full(WIDE.size, np.nan + 0j)),
    (WIDE, np.ones(WIDE.size - 1, dtype=complex)),
    (WIDE[::-1], lowpass(WIDE, 2.0, 7.6e3, BUTTERWORTH)),
    (np.where(WIDE == WIDE[50], WIDE[49], WIDE), lowpass(WIDE, 2.0, 7.6e3, BUTTERWORTH)),
    (WIDE[WIDE > 1e3], lowpass(WIDE[WIDE > 1e3], 2.0, 7.6e3, BUTTERWORTH)),
    (WIDE, np.zeros(WIDE.size, dtype=complex)),
    (np.stack([WIDE, WIDE]), np.stack([WIDE, WIDE])),
])
def test_garbled_transfers_fail(fit, frequency, h):
    with pytest.raises(ModelError):
        fit(frequency, h)


def test_filter_data_that_never_roll_off_fail():
    with pytest.raises(ModelError, match="never fall"):
        fit_lowpass(WIDE, np.full(WIDE.size, 2.0 + 0j))


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    (BAND, np.full(BAND.size, np.nan)),
    (BAND, np.ones(BAND.size - 1)),
    (BAND[::-1], np.ones(BAND.size)),
    (BAND[BAND > 1e3], np.ones(np.count_nonzero(BAND > 1e3))),
    (BAND, np.zeros(BAND.size)),
])
def test_garbled_noise_fails(frequency, density):
    with pytest.raises(ModelError):
        fit_noise(frequency, density, 1.2)


def test_model_error_is_a_record_error():
    assert issubclass(ModelError, RecordError)
