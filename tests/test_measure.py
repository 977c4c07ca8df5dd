"""Tests of the measurement functions, on signals with known answers."""

import numpy as np
import pytest
from scipy.optimize import brentq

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


def power_law(f, corner, slope_db, gain=1.0):
    """Flat to corner, then falling slope_db a decade, so gain is linear in log f between points."""
    return gain * np.minimum(1.0, (f / corner) ** (slope_db / 20))


def test_cutoff_interpolates_exactly_between_coarse_points():
    # -40 dB a decade from a grid point: -3.01 dB lies 0.0753 decade further, three quarters of a step
    f = np.logspace(6, 10, 41)
    expected = 10 ** (7.5 + measure.HALF_POWER_DB / 40)
    assert measure.cutoff_hz(f, power_law(f, 10 ** 7.5, -40, gain=3.0)) == pytest.approx(expected, rel=1e-9)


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


def test_peaking_is_relative_to_dc_gain():
    q = 2.0
    expected = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    for gain in (0.5, 2.0):
        response = gain * second_order(F, 100e6, q)
        assert measure.peaking_db(F, response, fc=200e6, upto=1.0) == pytest.approx(expected, abs=0.01)
    assert measure.peaking_db(F, first_order(F, 50e6, gain=2.0), fc=50e6) == 0.0


def test_peaking_window_ends_at_exactly_0_8_fc():
    # rising 20 dB a decade from 10 MHz: 18.06 dB at 0.8 x 100 MHz, 18.00 dB at the grid point below
    f = np.logspace(6, 10, 41)
    response = 1 / power_law(f, 1e7, -20)
    assert measure.peaking_db(f, response, fc=1e8) == pytest.approx(20 * np.log10(0.8 * 1e8 / 1e7), abs=1e-9)


def test_peaking_default_window_on_a_dense_sweep():
    # the second-order peak lies at 0.935 of its corner, so the window end sets the figure
    f = np.unique(np.concatenate([F, np.linspace(0.5e8, 1e8, 201)]))
    expected = 20 * np.log10(abs(second_order(np.array([0.8e8]), 1e8, 2.0)[0]))
    assert measure.peaking_db(f, second_order(f, 1e8, 2.0), fc=1e8) == pytest.approx(expected, abs=1e-3)


def test_peaking_window_outside_record_raises():
    f = np.logspace(6, 7.8, 50)
    with pytest.raises(MeasureError):
        measure.peaking_db(f, first_order(f, 1e8), fc=1e8)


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


def test_noise_band_edges_between_points():
    f = np.logspace(5, 9, 41)
    density = np.full(f.size, 20e-9)
    expected = 20e-9 * np.sqrt(98.3e6 - 1.5e6)
    assert measure.integrated_noise_v(f, density, 1.5e6, 98.3e6) == pytest.approx(expected, rel=1e-9)


def test_noise_of_two_bands():
    # 10 nV up to 1 MHz and 30 nV above, joined within one step of a dense grid
    f = np.linspace(1e3, 2e6, 200000)
    density = np.where(f <= 1e6, 10e-9, 30e-9)
    expected = np.sqrt((10e-9) ** 2 * (1e6 - 1e3) + (30e-9) ** 2 * (2e6 - 1e6))
    assert measure.integrated_noise_v(f, density, 1e3, 2e6) == pytest.approx(expected, rel=1e-4)


def test_negative_noise_density_raises():
    with pytest.raises(MeasureError):
        measure.integrated_noise_v(F, np.full(F.size, -1e-9), 1e6, 1e8)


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


# enters the band of 1 +- 0.1 near t = 0.95, leaves at 1.6, enters for good at 2.4
RINGING_T = np.arange(21.0)
RINGING_V = np.array([0, 0.95, 1.2, 0.95, 1.05] + [1.0] * 16)


@pytest.mark.parametrize("above", [True, False])
def test_settling_is_the_last_exit_from_the_band(above):
    v = RINGING_V if above else 2 - RINGING_V
    assert measure.settling_time(RINGING_T, v, 0.0, 0.1, final=1.0) == pytest.approx(2.4, abs=1e-12)
    assert measure.settling_time(RINGING_T, v, 0.5, 0.1, final=1.0) == pytest.approx(1.9, abs=1e-12)


def test_settled_signal_reads_zero():
    assert measure.settling_time(RINGING_T, np.ones(21), 0.0, 0.1, final=1.0) == 0.0


def test_unsettled_signal_raises():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(t, t * 1e6, 0.0, 0.01, final=0.5)


def test_slow_tail_raises():
    # settles into 5 mV of 1 V by 0.5 us, then creeps 8 mV more over 10 us
    t = np.linspace(0, 4e-6, 4001)
    v = 1 - 0.99 * np.exp(-t / 0.1e-6) - 0.008 * np.exp(-t / 10e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 0.0, 5e-3, final=1.0)
    assert measure.settling_time(t, v, 0.0, 5e-3, final=v[-1]) > 0


@pytest.mark.parametrize("stray, fails", [(0.24, False), (0.26, True)])
def test_flatness_is_a_quarter_of_the_tolerance(stray, fails):
    t = np.linspace(0, 1, 1001)
    v = np.where(t > 0.1, 1 + stray * 0.1, 0.0)
    if fails:
        with pytest.raises(MeasureError):
            measure.settling_time(t, v, 0.0, 0.1, final=1.0)
    else:
        assert measure.settling_time(t, v, 0.0, 0.1, final=1.0) == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("bump, fails", [((0.75, 0.78), False), ((0.82, 0.85), True)])
def test_flatness_holds_over_the_last_fifth(bump, fails):
    # a bump of half the tolerance, inside the band, before or within the record's last fifth
    t = np.linspace(0, 1, 1001)
    v = np.where(t > 0.1, 1.0, 0.0) + np.where((t >= bump[0]) & (t <= bump[1]), 0.05, 0.0)
    if fails:
        with pytest.raises(MeasureError):
            measure.settling_time(t, v, 0.0, 0.1, final=1.0)
    else:
        assert measure.settling_time(t, v, 0.0, 0.1, final=1.0) == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("t0, tol", [(-1.0, 0.1), (20.0, 0.1), (0.0, 0.0), (0.0, np.nan)])
def test_settling_bad_arguments_raise(t0, tol):
    with pytest.raises(MeasureError):
        measure.settling_time(RINGING_T, RINGING_V, t0, tol, final=1.0)


# levels

@pytest.mark.parametrize("measured, expected, error", [(1.1, 1.0, 0.8279), (1.0, 1.1, -0.8279), (0.9, 1.0, -0.9151)])
def test_level_error(measured, expected, error):
    assert measure.level_error_db(measured, expected, 1.0) == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("measured, expected", [(1.13, 1.0), (1.0, 1.13), (0.0, 1.0), (1.0, -1.0), (np.nan, 1.0)])
def test_level_error_beyond_limit_raises(measured, expected):
    with pytest.raises(MeasureError):
        measure.level_error_db(measured, expected, 1.0)


# loops

def two_pole_loop(f, gain, p1, p2):
    return gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(2, 10, 4001)
    loop = two_pole_loop(f, 1000, 1e4, 10e6)
    # crossover where |L| = 1, then 180 - atan(fc/p1) - atan(fc/p2)
    magnitude = lambda x: abs(two_pole_loop(x, 1000, 1e4, 10e6)) - 1
    crossing = brentq(magnitude, 1e5, 1e9)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 10e6))
    assert measure.crossover_hz(f, loop) == pytest.approx(crossing, rel=1e-3)
    assert measure.phase_margin_deg(f, loop) == pytest.approx(expected, abs=0.2)


def drawn_loop(gains_db, phases_deg):
    """A loop on a one-decade grid from 1 Hz, its gain and phase linear in log f between points."""
    f = 10.0 ** np.arange(len(gains_db))
    return f, 10 ** (np.array(gains_db) / 20) * np.exp(1j * np.radians(phases_deg))


# two falls through 0 dB, a quarter step after 10 Hz and half a step after 10 kHz, with the
# phase at each fall given as the margin's two orders
GAINS_DB = [40, 20, -60, -20, 20, -20, -40]
PHASES_DEG = {(60, 30): [0, -90, -210, -180, -140, -160, -170], (30, 60): [0, -135, -195, -150, -110, -130, -170]}


@pytest.mark.parametrize("margins", list(PHASES_DEG))
def test_phase_margin_is_the_worst_over_every_crossing(margins):
    f, loop = drawn_loop(GAINS_DB, PHASES_DEG[margins])
    crossings = measure.crossings(f, loop)
    assert [frequency for frequency, _ in crossings] == pytest.approx([10 ** 1.25, 10 ** 4.5], rel=1e-12)
    assert [margin for _, margin in crossings] == pytest.approx(list(margins), abs=1e-9)
    assert measure.phase_margin_deg(f, loop) == pytest.approx(30, abs=1e-9)
    assert measure.crossover_hz(f, loop) == pytest.approx(10 ** (1.25 if margins[0] == 30 else 4.5), rel=1e-12)


def test_phase_margin_sign_of_loop_matters():
    f = np.logspace(2, 10, 4001)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(f, -two_pole_loop(f, 1000, 1e4, 10e6))


def test_loop_without_gain_raises():
    f = np.logspace(2, 10, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(f, two_pole_loop(f, 0.5, 1e4, 1e7))


def test_loop_above_one_at_the_sweep_top_raises():
    f = np.logspace(2, 7, 251)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(f, two_pole_loop(f, 1e5, 1e4, 1e8))


# worst of several

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_in_every_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


def test_worst_of_one_value():
    assert measure.worst([-2.5], "max") == -2.5
    assert measure.worst(iter([-2.5]), "min") == -2.5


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


# large-signal curves

SWEEP = np.linspace(-0.3, 0.3, 61)


def test_odd_terms_of_a_known_polynomial():
    # an even term and a fifth-order term must not leak into the linear and cubic ones
    curve = 930e-6 * SWEEP + 150e-6 * SWEEP ** 3 - 40e-6 * SWEEP ** 5 + 20e-6 * SWEEP ** 2 + 1e-6
    linear, cubic = measure.odd_terms(SWEEP, curve, 0.25)
    assert linear == pytest.approx(930e-6, rel=1e-6)
    assert cubic == pytest.approx(150e-6, rel=1e-4)


def test_odd_terms_keep_their_signs():
    linear, cubic = measure.odd_terms(SWEEP, -2e-3 * SWEEP + 5e-4 * SWEEP ** 3, 0.25)
    assert linear == pytest.approx(-2e-3, rel=1e-6)
    assert cubic == pytest.approx(5e-4, rel=1e-4)


def test_odd_terms_need_the_whole_span():
    with pytest.raises(MeasureError):
        measure.odd_terms(SWEEP[SWEEP > -0.1], SWEEP[SWEEP > -0.1], 0.25)


def test_odd_terms_reject_garbled_input():
    curve = list(SWEEP)
    curve[5] = "x"
    with pytest.raises(MeasureError):
        measure.odd_terms(SWEEP, curve, 0.25)
    with pytest.raises(MeasureError):
        measure.odd_terms(SWEEP, SWEEP[:-1], 0.25)


# noise fit

NOISE_F = np.logspace(3, 9, 61)


def test_white_and_flicker_of_a_known_density():
    density = np.sqrt(7.5e-23 + 2.1e-17 / NOISE_F)
    white, flicker = measure.white_and_flicker(NOISE_F, density)
    assert white == pytest.approx(7.5e-23, rel=1e-6)
    assert flicker == pytest.approx(2.1e-17, rel=1e-6)


def test_white_and_flicker_tell_density_from_power():
    # a density given squared reads as a level far below, not as the same noise
    density = np.sqrt(7.5e-23 + 2.1e-17 / NOISE_F)
    white, _ = measure.white_and_flicker(NOISE_F, 2 * density)
    assert white == pytest.approx(4 * 7.5e-23, rel=1e-6)


def test_white_and_flicker_reject_a_rising_density():
    with pytest.raises(MeasureError):
        measure.white_and_flicker(NOISE_F, np.sqrt(1e-23 * NOISE_F))


def test_white_and_flicker_reject_garbled_input():
    with pytest.raises(MeasureError):
        measure.white_and_flicker(NOISE_F, np.zeros_like(NOISE_F))
    with pytest.raises(MeasureError):
        measure.white_and_flicker(NOISE_F[::-1], np.ones_like(NOISE_F))


# dense peaking

def test_dense_peaking_finds_a_peak_between_coarse_points():
    # a Q of 1 peaks by 1.25 dB at 0.707 fc; a coarse record with points only at 0.5 and 1.0 fc
    # sees none of it, and the dense sweep must find it
    from hogpass import bench
    corner = 250e6
    coarse = np.array([1e6, 0.5 * 250e6, 250e6, 1e9])
    seen = []

    def sweep(command):
        seen.append(command)
        dense = np.linspace(0.5 * 250e6, 250e6, bench.DENSE_POINTS)
        return dense, second_order(dense, corner, 1.0)

    peaking = bench.dense_peaking(sweep, coarse, second_order(coarse, corner, 1.0), 250e6)
    assert seen == [f"ac lin {bench.DENSE_POINTS} 1.25e+08 2.5e+08"]
    assert peaking == pytest.approx(20 * np.log10(1 / np.sqrt(1 - 0.25)), abs=0.01)
