"""Tests of the ngspice error filter, the stepping count and the settings of a session."""

import pytest

from hogpass.spice import ERROR, SimulationError, changed_settings, setting_key, stepped_operating_points


@pytest.mark.parametrize("line", [
    "Error: no such vector outp",
    "Too many parameters for subcircuit type \"buffer\" (instance: xbuffer)",
    "Too few parameters for subcircuit type \"ladder\" (instance: xladder)",
    "could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_failures_are_caught(line):
    assert ERROR.search(line)


@pytest.mark.parametrize("line", [
    "Circuit: * hogpass tune testbench",
    "Note: Starting dynamic gmin stepping",
    "Reference value :  1.00000e+06",
])
def test_ordinary_output_passes(line):
    assert not ERROR.search(line)


DIRECT = ["Doing analysis at TEMP = 0.000000 and TNOM = 27.000000", "Using SPARSE 1.3 as Direct Linear Solver",
          "No. of Data Rows : 140"]
DYNAMIC = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
TRUE_GMIN = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
SOURCE = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
          "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
          "Note: Starting source stepping", "Note: Source stepping completed"]


@pytest.mark.parametrize("lines, count", [
    (DIRECT, 0),
    (DIRECT + DYNAMIC + DIRECT, 1),
    (TRUE_GMIN + DIRECT + TRUE_GMIN, 2),
    (SOURCE, 1),
    (DYNAMIC + TRUE_GMIN + SOURCE + DIRECT, 3),
    (["Note: Starting spice3 gmin stepping", "Note: spice3 gmin stepping completed"], 1),
])
def test_stepped_operating_points_are_counted(lines, count):
    assert stepped_operating_points(lines) == count


@pytest.mark.parametrize("lines", [
    ["Warning: Dynamic gmin stepping failed"],
    ["Note: Starting dynamic gmin stepping"],
    TRUE_GMIN[:2],
    ["Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping", "Note: True gmin stepping completed"],
    ["Note: Starting dynamic gmin stepping", "Note: True gmin stepping completed"],
    ["Note: Starting homotopy gmin stepping", "Note: Homotopy gmin stepping completed"],
    ["Note: One successful gmin step"],
    ["Note: Transient op started"],
])
def test_garbled_stepping_fails(lines):
    with pytest.raises(SimulationError):
        stepped_operating_points(lines)


@pytest.mark.parametrize("command, key", [
    ("alter vfc0 dc=1.71", "alter vfc0 dc"),
    ("alter  VFC0   dc = 0", "alter vfc0 dc"),
    ("option temp=85", "option temp"),
    ("options temp = 0", "option temp"),
    ("altermod hogpass_filter gm1=1e-3", "altermod hogpass_filter gm1"),
    ("save all", "save all"),
])
def test_setting_keys(command, key):
    assert setting_key(command) == key


def test_changed_settings_counts_missing_ones():
    assert changed_settings({"a": "a=1", "b": "b=2"}, {"a": "a=1", "b": "b=3", "c": "c=1"}) == 2
