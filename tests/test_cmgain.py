"""Tests of the common-mode loop gain of the cmgain testbench."""

import pytest

from hogpass.benches import cmgain


def gains(**values):
    base = {name: 0.0 for name in cmgain.PATHS}
    base.update(values)
    return base


def test_loop_gain_of_known_paths():
    # k2 (k1 + k3) with k1 = 0.5, k3 = 0.4 and node 2's two gains 0.6 and 0.7
    assert cmgain.loop_gain(gains(node2_from_node1=0.6, node1_from_node2=0.5,
                                  node2_from_node3=0.7, node3_from_node2=0.4)) == pytest.approx(0.58)


def test_loop_gain_pairs_each_return_with_its_own_path():
    # swapping which node-2 gain goes with which return path changes the answer
    one = cmgain.loop_gain(gains(node2_from_node1=0.9, node1_from_node2=0.1, node2_from_node3=0.1, node3_from_node2=0.9))
    two = cmgain.loop_gain(gains(node2_from_node1=0.9, node1_from_node2=0.9, node2_from_node3=0.1, node3_from_node2=0.1))
    assert one == pytest.approx(0.18)
    assert two == pytest.approx(0.82)


def test_loop_gain_ignores_the_input_path():
    assert cmgain.loop_gain(gains(node1_from_input=5.0)) == 0.0


def test_missing_path_fails():
    with pytest.raises(KeyError):
        cmgain.loop_gain({"node2_from_node1": 0.5})
