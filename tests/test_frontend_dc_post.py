"""Tests of frontend_dc's reading of its swept record."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post_frontend_dc  # noqa: E402
from slif.records import RecordError  # noqa: E402

NAMES = [*post_frontend_dc.RING, *post_frontend_dc.COARSE_INPUTS, *post_frontend_dc.MASTERS, *post_frontend_dc.COARSE]


def write_table(path, path_values, inputs):
    columns = ["v-sweep", "input", *NAMES]
    rows = [[x, vd, *(vd * (k + 1) for k in range(len(NAMES)))] for x, vd in zip(path_values, inputs)]
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_only_the_rising_pass_is_read(tmp_path):
    x = np.arange(0, 1.8 + 1e-9, 0.0025)
    vd = np.where(x < 0.6, -x, x - 1.2)
    write_table(tmp_path / "transfer.dat", x, vd)
    table = post_frontend_dc.read_transfer(tmp_path / "transfer.dat")
    assert len(table["v-sweep"]) == 481
    assert table["v-sweep"][0] == pytest.approx(-0.6) and table["v-sweep"][-1] == pytest.approx(0.6)
    # each column keeps its own values on the pass, in the same rows
    assert np.allclose(table["m0"], table["v-sweep"] * (NAMES.index("m0") + 1))
    assert np.allclose(table["in15"], table["v-sweep"] * (NAMES.index("in15") + 1))


def test_a_pass_that_turns_back_fails(tmp_path):
    x = np.arange(0, 1.8 + 1e-9, 0.0025)
    vd = np.where(x < 0.6, -x, x - 1.2)
    vd[400] = vd[398]
    write_table(tmp_path / "transfer.dat", x, vd)
    with pytest.raises(SystemExit):
        post_frontend_dc.read_transfer(tmp_path / "transfer.dat")


def test_a_record_that_stops_at_the_lowest_input_fails(tmp_path):
    x = np.arange(0, 0.6 + 1e-9, 0.0025)
    write_table(tmp_path / "transfer.dat", x, -x)
    with pytest.raises(SystemExit):
        post_frontend_dc.read_transfer(tmp_path / "transfer.dat")


def test_a_missing_input_column_fails(tmp_path):
    (tmp_path / "transfer.dat").write_text("v-sweep " + " ".join(NAMES) + "\n" + " ".join(["0"] * (len(NAMES) + 1)) + "\n")
    with pytest.raises(RecordError):
        post_frontend_dc.read_transfer(tmp_path / "transfer.dat")
