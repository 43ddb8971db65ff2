"""Tests of the model bench's decks and block simulations."""

from pathlib import Path

import pytest

from model import bench, decks

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_frontend_dc_deck_is_the_bench_deck_behind_the_includes(signoff_files):
    own = (ROOT / "benches" / "frontend_dc.spice").read_text().splitlines()
    lines = decks.frontend_dc().splitlines()
    assert lines[0] == own[0]
    assert lines[1:3] == [f".include {signoff_files / 'header.spice'}", f".include {signoff_files / 'cells.spice'}"]
    # the same deck on the merged cells
    cells = ("input_core_units", "folder_units", "coarse_units", "comparator_units")
    swapped = [index for index, line in enumerate(own) if line.startswith("x") and line.endswith(cells)]
    assert len(swapped) == 1 + 4 + 1 + 21
    assert [own[index].split()[0] for index in swapped][:6] == ["xcore", "xfa", "xfb", "xfc", "xfd", "xcoarse"]
    for index, line in enumerate(own[1:], start=1):
        expected = line.removesuffix("_units") if index in swapped else line
        assert lines[index + 2] == expected
    assert any(line.startswith("xslif ") and line.endswith(" slif_units") for line in lines)
    assert len(lines) == len(own) + 2


def fake_simulate(folder, name, text, output):
    return folder / name / output, 0.0


def test_the_fits_get_the_four_block_tables_alone(signoff_files, monkeypatch):
    monkeypatch.setattr(bench, "simulate", fake_simulate)
    tables = bench.simulate_blocks(signoff_files)
    assert tables == {name: signoff_files / name / output for name, output in
                      [("resistors", "resistors.txt"), ("timing", "timing.dat"), ("dc", "dc.dat"), ("tran", "tran.dat")]}
