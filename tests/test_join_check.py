import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import join_check  # noqa: E402


def values(path, row, value):
    path.write_text(f"row,where,value,unit,netlist\n{row},tt,{value},bits,schematic\n{row},slow,1.0,bits,schematic\n")
    return path


@pytest.mark.parametrize("whole, status", [(7.25, 0), (7.22, 1)])
def test_join_limit(tmp_path, monkeypatch, whole, status):
    joined = values(tmp_path / "joined.csv", "enob8_typical", 7.245)
    other = values(tmp_path / "whole.csv", "enob8_whole", whole)
    monkeypatch.setattr(sys, "argv", ["join_check.py", str(joined), str(other)])
    assert join_check.main() == status


def test_missing_row_fails(tmp_path):
    path = values(tmp_path / "joined.csv", "enob8", 7.0)
    with pytest.raises(SystemExit, match="0 values of enob8_typical"):
        join_check.figure(path, "enob8_typical")
