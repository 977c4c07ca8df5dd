"""Tests of the model's characterisation readings and records, on made-up results with known answers."""

import math

import numpy as np
import pytest

from hogpass import model, records
from hogpass.spice import SimulationError
from test_core import FakeSession

OMEGA = 2 * math.pi * model.CAP_HZ


def matrix_vectors(charges):
    """Source currents for a charge matrix {(port, moved): farads}, with a real part that must be ignored."""
    vectors = {}
    for drive in model.PORTS:
        for port in model.PORTS:
            drawn = 1e-4 + 1j * OMEGA * charges.get((port, drive), 0.0)

            # a source's current flows out of the circuit, so each side carries minus half the drawn current
            vectors[f"i(vl{drive}_{port}p)"] = [-drawn / 2]
            vectors[f"i(vl{drive}_{port}n)"] = [drawn / 2]
    return vectors


def test_capacitance_matrix_reads_each_entry_in_place():
    charges = {("1", "1"): 622e-15, ("2", "2"): 1101e-15, ("3", "3"): 552e-15, ("in", "in"): 115e-15,
               ("1", "2"): -11e-15, ("2", "1"): 15e-15, ("2", "3"): -12e-15, ("3", "2"): 14e-15,
               ("1", "in"): 34e-15, ("in", "1"): 8e-15}
    result = model.capacitance_matrix(FakeSession(matrix_vectors(charges)), OMEGA)
    for key, value in charges.items():
        assert result[key] == pytest.approx(value, rel=1e-9), key
    assert result[("1", "3")] == pytest.approx(0.0, abs=1e-20)


def test_capacitance_matrix_keeps_the_sign_of_a_swapped_pair():
    vectors = matrix_vectors({("2", "1"): 15e-15})
    vectors["i(vl1_2p)"], vectors["i(vl1_2n)"] = vectors["i(vl1_2n)"], vectors["i(vl1_2p)"]
    assert model.capacitance_matrix(FakeSession(vectors), OMEGA)[("2", "1")] == pytest.approx(-15e-15)


def test_capacitance_matrix_fails_on_a_missing_source():
    vectors = matrix_vectors({})
    del vectors["i(vl3_2n)"]
    with pytest.raises(SimulationError):
        model.capacitance_matrix(FakeSession(vectors), OMEGA)


def parameters(**changes):
    values = {field.name: 1.0 for field in model.dataclasses.fields(model.Parameters)}
    values.update(gob=1.2e-3, cbo=88e-15)
    values.update(changes)
    return model.Parameters(**values)


def test_buffer_pole_includes_the_load():
    assert parameters().buffer_pole_hz == pytest.approx(1.2e-3 / (2 * math.pi * 188e-15))


def test_card_holds_every_parameter_once():
    card = parameters(gm=9.31e-4).card()
    assert card.startswith(f".model {model.MODEL_NAME} hogpass_model ")
    names = [item.split("=")[0] for item in card.split()[3:]]
    assert sorted(names) == sorted(field.name for field in model.dataclasses.fields(model.Parameters))
    assert "gm=0.000931" in card


def test_every_parameter_is_in_the_verilog_a():
    source = (model.bench.ROOT / "model" / "hogpass.va").read_text()
    for field in model.dataclasses.fields(model.Parameters):
        assert f"parameter real {field.name} " in source, field.name


# records

def test_record_reads_columns_by_name(tmp_path):
    (tmp_path / "r.txt").write_text("fc_code model_cutoff_mhz\n0 145.0\n1 150.5\n")
    columns = records.read(tmp_path, "r.txt")
    assert list(columns["model_cutoff_mhz"]) == [145.0, 150.5]


def test_record_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(SystemExit):
        records.read(tmp_path, "absent.txt")
    (tmp_path / "g.txt").write_text("a b\n1 2\n3 x\n")
    with pytest.raises(SystemExit):
        records.read(tmp_path, "g.txt")
    (tmp_path / "s.txt").write_text("a b\n1 2\n3\n")
    with pytest.raises(SystemExit):
        records.read(tmp_path, "s.txt")


def hd3_sweep(points):
    return {name: np.array([point[index] for point in points], dtype=float)
            for index, name in enumerate(("mvpp", "mhz", "model_hd3_dbc", "transistor_hd3_dbc"))}


def flat_noise(model_density, transistor_density):
    f = np.logspace(5, np.log10(6e8), 200)
    return {"frequency": f, "model_density": np.full_like(f, model_density),
            "transistor_density": np.full_like(f, transistor_density)}


def test_agreement_lists_noise_then_each_transistor_point_once():
    amplitude = hd3_sweep([(50, 50, -70.0, np.nan), (150, 50, -50.6, -43.1), (300, 50, -38.0, -31.4)])
    frequency = hd3_sweep([(150, 10, -60.0, np.nan), (150, 50, -50.6, -43.1), (150, 100, -52.0, -43.6)])
    rows = records.agreement(flat_noise(16e-9, 17e-9), amplitude, frequency)
    labels = [row[0] for row in rows]
    assert labels == ["output noise, 100 kHz to 500 MHz (uVrms)", "HD3, 150 mVpp at 50 MHz (dBc)",
                      "HD3, 300 mVpp at 50 MHz (dBc)", "HD3, 150 mVpp at 100 MHz (dBc)"]
    band = math.sqrt(5e8 - 1e5)
    assert rows[0][1] == pytest.approx(16e-9 * band * 1e6, rel=1e-3)
    assert rows[0][2] == pytest.approx(17e-9 * band * 1e6, rel=1e-3)
    assert rows[2][1:] == (-38.0, -31.4)


def test_agreement_fails_without_transistor_points():
    sweep = hd3_sweep([(150, 50, -50.6, np.nan), (300, 50, -38.0, np.nan)])
    with pytest.raises(SystemExit):
        records.agreement(flat_noise(16e-9, 17e-9), sweep, sweep)
