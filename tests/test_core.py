"""Tests of the core testbench's readings, on made-up AC results with known answers."""

import math

import numpy as np
import pytest

from hogpass.benches import core
from hogpass.spice import SimulationError


class FakeSession:
    """Stands in for an ngspice session: vectors by name."""

    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        if name not in self.vectors:
            raise SimulationError(f"ngspice has no vector {name}")
        return np.asarray(self.vectors[name])


def path_vectors(levels):
    vectors = {}
    for (name, node), (p, n) in zip(core.PATHS.items(), levels):
        vectors[f"{node}_p"] = [p]
        vectors[f"{node}_n"] = [n]
    return vectors


def test_gain_is_the_common_mode_of_both_sides():
    levels = [(0.6, 0.4), (0.3, 0.3), (0.9, 0.5), (-0.2, -0.4), (0.1, 0.0)]
    result = core.gains(FakeSession(path_vectors(levels)))
    assert list(result.values()) == pytest.approx([0.5, 0.3, 0.7, 0.3, 0.05])


def test_gain_takes_the_magnitude_of_a_complex_common_mode():
    levels = [(0.3 + 0.4j, 0.3 + 0.4j)] * 5
    assert all(value == pytest.approx(0.5) for value in core.gains(FakeSession(path_vectors(levels))).values())


def test_capacitance_from_the_admittance():
    omega = 2 * math.pi * core.CAP_HZ
    farads = {1: 470e-15, 2: 1000e-15, 3: 455e-15}
    # the source current flows out of the node into the source, so it is minus the node's
    vectors = {f"i(vdrive{k}p)": [0, -1j * omega * value * 0.5] for k, value in farads.items()}
    result = core.capacitances(FakeSession(vectors))
    assert result == pytest.approx({1: 470.0, 2: 1000.0, 3: 455.0})


def test_capacitance_sign_follows_the_current():
    omega = 2 * math.pi * core.CAP_HZ
    vectors = {f"i(vdrive{k}p)": [1j * omega * 100e-15 * 0.5] for k in (1, 2, 3)}
    assert all(value == pytest.approx(-100.0) for value in core.capacitances(FakeSession(vectors)).values())


def test_capacitance_of_the_n_side():
    omega = 2 * math.pi * core.CAP_HZ
    vectors = {f"i(vdrive{k}n)": [-1j * omega * 300e-15 * 0.5] for k in (1, 2, 3)}
    assert all(value == pytest.approx(300.0) for value in core.capacitances(FakeSession(vectors), "n").values())


def test_balance_is_the_worst_relative_difference():
    sides = {1: (600.0, 603.0), 2: (1100.0, 1100.0), 3: (500.0, 498.0)}
    # node 1: 3 / 601.5, node 3: 2 / 499
    assert core.balance(sides) == pytest.approx(100 * 3 / 601.5)


def test_balance_does_not_depend_on_the_sign():
    assert core.balance({1: (500.0, 505.0)}) == pytest.approx(core.balance({1: (505.0, 500.0)}))


def test_balance_of_equal_sides_is_zero():
    assert core.balance({1: (500.0, 500.0), 2: (1000.0, 1000.0)}) == 0.0


def test_balance_fails_on_a_side_without_capacitance():
    with pytest.raises(SimulationError):
        core.balance({1: (500.0, 0.0)})


def test_missing_vector_fails():
    with pytest.raises(SimulationError):
        core.capacitances(FakeSession({}))


def test_every_corner_has_four_window_ends():
    for corner in ("tt", "ss_cold", "ff_hot"):
        ends = core.window(corner)
        assert len(ends) == len(core.CODES) == 4
        # vf rises with the fc code, and vq never passes vf
        assert ends[2][0] > ends[0][0]
        assert all(vq <= vf + 1e-9 for vf, vq in ends)


def test_unknown_corner_fails():
    with pytest.raises(SimulationError):
        core.window("nokit_corner")
