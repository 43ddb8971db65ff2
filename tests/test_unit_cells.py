"""Merged and unit-by-unit cells."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import unit_cells  # noqa: E402


def test_coarse8_units_take_slif_quads_in_units():
    text = (ROOT / "spice" / "coarse8.spice").read_text()
    names = unit_cells.subcircuits(text) + unit_cells.subcircuits((ROOT / "spice" / "coarse.spice").read_text())
    lines = unit_cells.rename(text, names).splitlines()
    quads = [line.split() for line in lines if line.startswith("xq")]
    assert len(quads) == 8 and all(words[-1] == "coarse_quad_units" for words in quads)
    assert any(line.startswith(".subckt coarse8_units ") for line in lines)


def test_coarse8_thresholds():
    quads = [line.split() for line in (ROOT / "spice" / "coarse8.spice").read_text().splitlines() if line.startswith("xq")]
    thresholds = [(int(b[2:]) - int(a[2:])) * 12.5 for _, _, _, a, b, *_ in quads]
    assert thresholds == [100.0 * i - 350.0 for i in range(8)]
