"""Tests of the ideal LC prototype."""

import numpy as np
import pytest

from hogpass import prototype


def test_gain_at_cutoff_is_half_power():
    response = prototype.ladder_response([250e6], 250e6)
    assert 20 * np.log10(abs(response[0])) == pytest.approx(-3.0103, abs=0.01)


def test_dc_gain_is_unity():
    assert abs(prototype.ladder_response([1.0], 250e6)[0]) == pytest.approx(1.0, abs=1e-9)


def test_magnitude_is_maximally_flat():
    f = np.logspace(6, 10, 200)
    magnitude = abs(prototype.ladder_response(f, 250e6))
    assert magnitude == pytest.approx(1 / np.sqrt(1 + (f / 250e6) ** 6), rel=1e-6)


def test_cutoff_scales_with_its_argument():
    slow = prototype.ladder_response([100e6], 100e6)
    fast = prototype.ladder_response([400e6], 400e6)
    assert abs(slow[0]) == pytest.approx(abs(fast[0]), rel=1e-9)
    assert abs(prototype.ladder_response([200e6], 100e6)[0]) < abs(prototype.ladder_response([200e6], 400e6)[0])


def test_phase_lags_three_quarter_turn_far_above():
    response = prototype.ladder_response([250e9], 250e6)
    assert np.degrees(np.angle(response[0])) == pytest.approx(90, abs=1)


def test_denominator_is_butterworth():
    numerator, denominator = prototype.ladder_tf(1 / (2 * np.pi))
    assert denominator / denominator[0] == pytest.approx([1, 2, 2, 1])
    assert numerator[-1] / denominator[-1] == pytest.approx(1)


@pytest.mark.parametrize("fc", [0, -1, np.nan])
def test_bad_cutoff_raises(fc):
    with pytest.raises(ValueError):
        prototype.ladder_tf(fc)


@pytest.mark.parametrize("f", [[], [np.nan], [[1, 2]], [-1.0]])
def test_bad_frequencies_raise(f):
    with pytest.raises(ValueError):
        prototype.ladder_response(f, 250e6)
