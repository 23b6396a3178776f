# ==============================================================================
# test_spice.py  Netlist reading and metered flattening
# ==============================================================================
from pathlib import Path

import pytest

from model.spice import SpiceError, flatten_metered, printed_values, read_subcircuits

CASES = Path(__file__).resolve().parent / "cases"


def test_continuation_lines_join():
    leaves = read_subcircuits((CASES / "leaves.sp").read_text())
    assert leaves["buffer"].ports == ["A", "Y", "VDD", "VSS"]


def test_flat_top_meters_each_leaf_kind():
    leaves = read_subcircuits((CASES / "leaves.sp").read_text())
    levels = read_subcircuits((CASES / "levels.sp").read_text())
    body, ports, metered = flatten_metered(levels, "top", leaves)
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert metered == ["vdd_buffer", "vdd_inverter"]
    assert "X_xp1_X1 in xp1_n vdd_inverter vss inverter" in body
    assert "X_xp2_X2 xp2_n out vdd_buffer vss buffer" in body
    # kit devices of a level stay on the level's supply
    assert "XM9 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1" in body
    assert "C_xp1_CWN xp1_n vss 4f" in body
    assert "CWMID mid vss 6f" in body
    assert len(body) == 8


def test_wrong_node_count_fails():
    leaves = read_subcircuits((CASES / "leaves.sp").read_text())
    levels = read_subcircuits(".subckt top A VDD VSS\nX1 A VDD VSS inverter\n.ends top\n")
    with pytest.raises(SpiceError, match="3 nodes for 4 ports"):
        flatten_metered(levels, "top", leaves)


def test_unclosed_subcircuit_fails():
    with pytest.raises(SpiceError, match="no .ends"):
        read_subcircuits(".subckt top A B\nX1 A B inverter\n")


def test_printed_values():
    text = "vzero = 4.5e-01\nnoise line\nsig0 = -0.25\nnot = a number\n"
    assert printed_values(text) == {"vzero": 0.45, "sig0": -0.25}
