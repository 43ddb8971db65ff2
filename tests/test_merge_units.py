"""Merging of parallel units in an extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from merge_units import merge  # noqa: E402

NETLIST = """* test cell
.subckt cell A B E VSS
X1 A B E VSS npn13g2 nx=1
X2 A B E VSS npn13g2 nx=1
X3 A B E VSS npn13g2 nx=1
X4 B A E VSS npn13g2 nx=1
X5 A B E VSS npn13g2 nx=10
X6 A B E VSS npn13g2
+ nx=1
X7 E VSS VSS rppd l=1u w=1u b=0
C1 A B 1e-15
C2 A B 1e-15
.ends cell
"""


def test_counts_every_device_once():
    _, devices, instances = merge(NETLIST)
    assert (devices, instances) == (7, 4)


def test_merges_only_same_nets_and_parameters():
    text, _, _ = merge(NETLIST)
    lines = text.splitlines()
    assert "X1 A B E VSS npn13g2 nx=1 m=4" in lines
    # the miswired unit and the larger one keep lines of their own
    assert "X4 B A E VSS npn13g2 nx=1" in lines
    assert "X5 A B E VSS npn13g2 nx=10" in lines
    assert not any(line.startswith(("X2 ", "X3 ", "X6 ")) for line in lines)


def test_keeps_capacitors_and_order():
    text, _, _ = merge(NETLIST)
    lines = text.splitlines()
    assert lines.count("C1 A B 1e-15") == 1 and lines.count("C2 A B 1e-15") == 1
    assert lines.index("X1 A B E VSS npn13g2 nx=1 m=4") < lines.index("X4 B A E VSS npn13g2 nx=1")
    assert lines[-1] == ".ends cell"


def test_refuses_a_multiplier_already_there():
    with pytest.raises(ValueError, match="multiplier"):
        merge(NETLIST.replace("X7 E VSS VSS rppd", "X7 E VSS VSS rppd m=2"))


def test_merges_within_each_subcircuit_only():
    cell = """.subckt {name} A B E VSS
X1 A B E VSS npn13g2 nx=1
X2 A B E VSS npn13g2 nx=1
.ends {name}
"""
    text, devices, instances = merge("* two cells\n" + cell.format(name="left") + cell.format(name="right"))
    lines = text.splitlines()
    assert (devices, instances) == (4, 2)
    assert lines == ["* two cells",
                     ".subckt left A B E VSS", "X1 A B E VSS npn13g2 nx=1 m=2", ".ends left",
                     ".subckt right A B E VSS", "X1 A B E VSS npn13g2 nx=1 m=2", ".ends right"]


def test_keeps_devices_outside_a_subcircuit_apart():
    text, devices, instances = merge("X1 A B E VSS npn13g2 nx=1\nX2 A B E VSS npn13g2 nx=1\n")
    assert (devices, instances) == (2, 2)
    assert text.splitlines() == ["X1 A B E VSS npn13g2 nx=1", "X2 A B E VSS npn13g2 nx=1"]
