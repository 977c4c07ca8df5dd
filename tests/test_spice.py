"""Tests of the ngspice error filter."""

import pytest

from hogpass.spice import ERROR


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
