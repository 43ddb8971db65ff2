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


def test_every_unit_file_defines_the_subcircuits_it_instantiates():
    kit = {"npn13g2", "rppd", "rsil", "rhigh", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
    for cell in unit_cells.CELLS:
        lines = unit_cells.units(cell).splitlines()
        defined = {name.lower() for name in unit_cells.subcircuits("\n".join(lines))}
        instances = [line.split() for line in lines if line.startswith(("x", "X"))]
        used = {[word for word in words if "=" not in word][-1].lower() for words in instances}
        print(f"{cell}: {len(defined)} subcircuits, {sorted(used - kit)} instantiated")
        assert f"{cell}{unit_cells.SUFFIX}" in defined
        assert used - kit <= defined, f"{cell}{unit_cells.SUFFIX} lacks {sorted(used - kit - defined)}"


def test_coarse8_thresholds():
    quads = [line.split() for line in (ROOT / "spice" / "coarse8.spice").read_text().splitlines() if line.startswith("xq")]
    thresholds = [(int(b[2:]) - int(a[2:])) * 12.5 for _, _, _, a, b, *_ in quads]
    assert thresholds == [100.0 * i - 350.0 for i in range(8)]
