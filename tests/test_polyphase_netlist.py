import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import polyphase_netlist as netlist  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def devices(text, model):
    return [line.split() for line in text.splitlines() if line.startswith("x") and model in line]


def test_unit_counts():
    text = netlist.netlist()
    assert len(devices(text, "res_high_po")) == 4 * 16 + 4 * 34 + 4 * 34 + 8 * 41
    assert len(devices(text, "cap_mim_m3_1")) == 4 * (13 + 9 + 7 + 5)


def test_every_output_angle_and_impedance():
    angle = {"q0": 0, "q1": 90, "q2": 180, "q3": 270}
    for output in range(16):
        (near, near_units), (far, far_units) = netlist.divider_legs(output)
        x = y = 0.0
        for node, units in ((near, near_units), (far, far_units)):
            x += math.cos(math.radians(angle[node])) / units
            y += math.sin(math.radians(angle[node])) / units
        phase = math.degrees(math.atan2(y, x)) % 360
        assert abs(phase - 22.5 * output) < 0.05, output
        parallel = near_units * far_units / (near_units + far_units)
        assert abs(parallel - 8.5) < 0.02, output


def test_legs_differ_in_both_orders():
    assert netlist.divider_legs(1)[0][1] == netlist.SHORT_LEG
    assert netlist.divider_legs(3)[0][1] == netlist.LONG_LEG
    assert netlist.divider_legs(1)[1][0] == "q1"
    assert netlist.divider_legs(15)[1][0] == "q0"


def test_committed_cell_is_generated():
    with open(os.path.join(ROOT, "cells", "polyphase.spice")) as handle:
        assert handle.read() == netlist.netlist()


def test_bad_input_fails():
    with pytest.raises(ValueError):
        netlist.divider_legs(16)
    with pytest.raises(ValueError):
        netlist.chain_units("dv0a", "q0", "p0", 0)
