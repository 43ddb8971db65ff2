"""Tests of the converter benches' post script on records it writes itself."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post_converter  # noqa: E402

PERIOD = post_converter.PERIOD


def write_codes(folder, codes, bits):
    """A codes.dat as the benches' wrdata writes it: code k at 0 or DVDD from half a period
    before k periods to half a period after, where the post script reads it."""
    rows = []
    for index, code in enumerate([*codes, codes[-1]]):
        for time in (index * PERIOD - PERIOD / 2 + 0.1e-9, index * PERIOD + PERIOD / 2):
            rows.append([time, *[1.2 * ((int(code) >> bit) & 1) for bit in range(bits)]])
    names = ["time", *[f"v(d{bit})" for bit in range(bits)]]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "codes.dat").write_text("\n".join(lines) + "\n")


def sine_codes(count, signal_bin, bits):
    x = 0.39 * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + 0.3)
    return np.clip(np.floor(x / (0.8 / 2 ** bits)) + 2 ** (bits - 1), 0, 2 ** bits - 1).astype(int)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    return tmp_path


def test_sine_record_gives_its_enob(folder, capsys):
    write_codes(folder, [0] * 9 + list(sine_codes(128, 17, 6)), 6)
    post_converter.sine()
    printed = capsys.readouterr().out
    enob = float(printed.split("enob = ")[1].split()[0])
    assert enob == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("code", [0, 40])
def test_sine_record_of_one_code_fails(folder, code):
    write_codes(folder, [code] * 140, 6)
    with pytest.raises(SystemExit, match="no quantised sine: the record spans codes"):
        post_converter.sine()


@pytest.mark.parametrize("bench", ["short8", "fast8"])
def test_slif8_record_of_zeros_fails(folder, bench):
    write_codes(folder, [0] * 44, 8)
    with pytest.raises(SystemExit, match="no quantised sine"):
        getattr(post_converter, bench)()


def test_slif8_short_record_gives_its_enob(folder, capsys):
    write_codes(folder, [0] * 9 + list(sine_codes(32, 5, 8)), 8)
    post_converter.short8()
    printed = capsys.readouterr().out
    assert float(printed.split("enob = ")[1].split()[0]) > 7
