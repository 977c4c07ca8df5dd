"""Tests of the measurement functions, on signals with known answers."""

import numpy as np
import pytest

from hogpass import measure, prototype
from hogpass.measure import MeasureError

F = np.logspace(5, 10, 801)


def first_order(f, corner, gain=1.0):
    return gain / (1 + 1j * f / corner)


def second_order(f, corner, q):
    s = 1j * f / corner
    return 1 / (s ** 2 + s / q + 1)


# frequency response

def test_cutoff_of_first_order_pole():
    assert measure.cutoff_hz(F, first_order(F, 37e6)) == pytest.approx(37e6, rel=2e-3)


def test_cutoff_of_prototype_is_its_own():
    assert measure.cutoff_hz(F, prototype.ladder_response(F, 250e6)) == pytest.approx(250e6, rel=1e-3)


def test_cutoff_is_the_first_crossing():
    # a dip through -3 dB at 10 MHz comes before the main roll-off
    response = first_order(F, 1e9) * np.where((F > 9e6) & (F < 11e6), 0.5, 1.0)
    assert measure.cutoff_hz(F, response) == pytest.approx(9e6, rel=0.02)


def test_cutoff_ignores_dc_gain():
    assert measure.cutoff_hz(F, first_order(F, 50e6, gain=3.0)) == pytest.approx(50e6, rel=2e-3)


def test_dc_gain():
    assert measure.dc_gain_db(F, first_order(F, 50e6, gain=2.0)) == pytest.approx(6.0206, abs=1e-3)
    assert measure.dc_gain_db(F, first_order(F, 50e6, gain=0.5)) == pytest.approx(-6.0206, abs=1e-3)


def test_peaking_of_second_order_section():
    q = 2.0
    expected = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    assert measure.peaking_db(F, second_order(F, 100e6, q), fc=200e6, upto=1.0) == pytest.approx(expected, abs=0.01)


def test_peaking_window_ends_at_its_share_of_cutoff():
    # the peak at 100 MHz is outside a window that ends at 0.8 x 100 MHz
    inside = measure.peaking_db(F, second_order(F, 100e6, 2.0), fc=100e6, upto=0.8)
    assert 0 < inside < measure.peaking_db(F, second_order(F, 100e6, 2.0), fc=100e6, upto=1.0)


def test_peaking_of_falling_response_is_zero():
    assert measure.peaking_db(F, first_order(F, 50e6), fc=50e6) == 0.0


def test_deviation_from_prototype():
    assert measure.deviation_db(F, prototype.ladder_response(F, 250e6), 250e6) == pytest.approx(0, abs=1e-9)
    shifted = prototype.ladder_response(F, 250e6) * np.where(F > 100e6, 10 ** (0.5 / 20), 1)
    assert measure.deviation_db(F, shifted, 250e6) == pytest.approx(0.5, abs=1e-6)
    assert measure.deviation_db(F, first_order(F, 250e6), 250e6) > 0.5


# noise

def test_white_noise_integral():
    density = np.full(F.size, 10e-9)
    assert measure.integrated_noise_v(F, density, 1e6, 101e6) == pytest.approx(100e-6, rel=1e-6)


def test_noise_of_sloped_density():
    # density 1e-12 * sqrt(f): integral of 1e-24 f df over 0 to 1e8
    f = np.linspace(0, 1e8, 100001)[1:]
    density = 1e-12 * np.sqrt(f)
    expected = np.sqrt(1e-24 * (1e16 - f[0] ** 2) / 2)
    assert measure.integrated_noise_v(f, density, f[0], 1e8) == pytest.approx(expected, rel=1e-6)


def test_noise_band_must_be_inside_record():
    with pytest.raises(MeasureError):
        measure.integrated_noise_v(F, np.ones(F.size), 1e4, 1e6)


# tones

def sine_record(frequencies, amplitudes, span, points=20000, seed=3):
    generator = np.random.default_rng(seed)
    t = np.sort(np.concatenate([[0, span], generator.uniform(0, span, points)]))
    v = sum(a * np.sin(2 * np.pi * f * t + 0.3) for f, a in zip(frequencies, amplitudes))
    return t, v


def test_tone_amplitude():
    t, v = sine_record([50e6, 150e6], [0.2, 0.01], 200e-9, points=40000)
    assert measure.tone_amplitude(t, v, 50e6) == pytest.approx(0.2, rel=1e-3)


def test_hd3_of_cubic_nonlinearity():
    amplitude, a = 0.1, -2.0
    t, x = sine_record([50e6], [amplitude], 200e-9, points=40000)
    y = x + a * x ** 3
    third = abs(a) * amplitude ** 3 / 4
    first = amplitude + 3 * a * amplitude ** 3 / 4
    assert measure.hd3_dbc(t, y, 50e6) == pytest.approx(20 * np.log10(third / first), abs=0.05)


def test_rejection_of_two_tones_both_ways():
    t, v = sine_record([50e6, 1e9], [0.1, 0.001], 100e-9, points=200000)
    assert measure.rejection_db(t, v, 50e6, 1e9) == pytest.approx(40, abs=0.1)
    t, v = sine_record([50e6, 1e9], [0.001, 0.1], 100e-9, points=200000)
    assert measure.rejection_db(t, v, 50e6, 1e9) == pytest.approx(-40, abs=0.1)


def test_record_too_short_for_a_period():
    t, v = sine_record([50e6], [0.1], 10e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 50e6)


# settling

def exponential(rising):
    t = np.linspace(0, 10e-6, 20001)
    step = 1 - np.exp(-t / 1e-6)
    return t, (step if rising else 1 - step)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_exponential(rising):
    t, v = exponential(rising)
    expected = -1e-6 * np.log(0.01)
    assert measure.settling_time(t, v, 0.0, 0.01, final=1.0 if rising else 0.0) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_its_start():
    t, v = exponential(True)
    assert measure.settling_time(t, v, 1e-6, 0.01, final=1.0) == pytest.approx(-1e-6 * np.log(0.01) - 1e-6, rel=1e-3)


def test_unsettled_signal_raises():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(t, t * 1e6, 0.0, 0.01, final=0.5)


# loops

def two_pole_loop(f, gain, p1, p2):
    return gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(2, 10, 4001)
    loop = two_pole_loop(f, 1000, 1e4, 10e6)
    # crossover where |L| = 1, then 180 - atan(fc/p1) - atan(fc/p2)
    magnitude = lambda x: abs(two_pole_loop(x, 1000, 1e4, 10e6)) - 1
    from scipy.optimize import brentq
    crossing = brentq(magnitude, 1e5, 1e9)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 10e6))
    assert measure.crossover_hz(f, loop) == pytest.approx(crossing, rel=1e-3)
    assert measure.phase_margin_deg(f, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_sign_of_loop_matters():
    f = np.logspace(2, 10, 4001)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(f, -two_pole_loop(f, 1000, 1e4, 10e6))


def test_loop_without_gain_raises():
    f = np.logspace(2, 10, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(f, two_pole_loop(f, 0.5, 1e4, 1e7))


# worst of several

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan], ["x"]])
def test_worst_of_bad_input_raises(values):
    with pytest.raises(MeasureError):
        measure.worst(values, "max")


def test_worst_needs_a_sense():
    with pytest.raises(MeasureError):
        measure.worst([1.0], "best")


# bad input

BAD = [
    ([], []),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, np.nan, 3.0], [1.0, 1.0, 1.0]),
    ([3.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0], ["a", "b", "c"]),
]


@pytest.mark.parametrize("f, h", BAD)
def test_bad_response_raises(f, h):
    for function in (measure.cutoff_hz, measure.dc_gain_db):
        with pytest.raises(MeasureError):
            function(f, h)


def test_response_that_never_falls_raises():
    with pytest.raises(MeasureError):
        measure.cutoff_hz(F, np.ones(F.size))


# wrdata files

def test_read_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" frequency v(out) v(in)\n 1.0 2.0 3.0\n 2.0 4.0 6.0\n")
    columns = measure.read_columns(path, ["frequency", "v(in)"])
    assert list(columns["v(in)"]) == [3.0, 6.0]


@pytest.mark.parametrize("text", [
    " frequency v(out)\n 1.0 2.0\n 2.0\n",
    " frequency v(out)\n 1.0 2.0\n 2.0 x\n",
    " frequency v(out)\n",
    "",
])
def test_read_columns_bad_file_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["frequency", "v(out)"])


def test_read_columns_missing_file_and_name(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "none.txt", ["frequency"])
    path = tmp_path / "good.txt"
    path.write_text(" frequency v(out)\n 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["v(missing)"])
