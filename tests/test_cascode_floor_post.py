"""Tests of cascode_floor's post script on tables it would read."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post_cascode_floor  # noqa: E402


def write_table(folder, knee):
    """A sweep whose cascode VCE falls from 0.5 V to 0 by 10 mV a lift and whose gain of 2.5 falls
    linearly by 10 % a 10 mV under knee volts."""
    lifts = np.arange(51) * 0.01 - 0.1
    vce = 0.5 - (lifts + 0.1)
    gain = 2.5 * (1 - np.clip((knee - vce) * 10, 0, None))
    rows = []
    for step in (-0.002, 0.0, 0.002):
        for lift, cascode, slope in zip(lifts, vce, gain):
            output = slope * step
            rows.append([lift, 1.9 + output / 2, 1.9 - output / 2, 1.9 - cascode, 1.9 - cascode, 0.0234 + step])
    names = "v-sweep v(g8p) v(g8n) v(xcore.sp8) v(xcore.sn8) v(diff)"
    lines = [names] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "floor.dat").write_text("\n".join(lines) + "\n")


def test_floor_of_a_known_knee(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path, 0.2)
    post_cascode_floor.main()
    printed = capsys.readouterr().out
    print(printed)
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["gain_reference"]) == pytest.approx(2.5)
    # 5 % below the reference 5 mV under the knee, 1 % 1 mV under it
    assert float(figures["cascode_floor_v"]) == pytest.approx(0.195, abs=1e-4)
    assert float(figures["cascode_floor_1pct_v"]) == pytest.approx(0.199, abs=1e-4)


def test_a_gain_that_never_falls_gives_no_floor(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path, -1.0)
    with pytest.raises(SystemExit, match="stays over"):
        post_cascode_floor.main()
