"""Tests of the model's figures and parameter files."""

import json
from pathlib import Path

import numpy as np
import pytest

from model import measure, parameters
from slif import IDEAL_LSB

IDEAL = (np.arange(1, 64) - 32) * IDEAL_LSB
CASES = Path(__file__).resolve().parent / "cases"


def ramp_margins(levels, points=2001):
    """A margin table of an ideal ramp through a circular code with the given levels."""
    x = np.linspace(-0.5, 0.5, points)
    columns = [x]
    for j in range(16):
        own = levels[j::16]
        # comparator j is high between its odd and even crossings, as a folded signal
        sign = np.ones_like(x)
        for level in own:
            sign = np.where(x > level, -sign, sign)
        columns.append(-sign * np.min(np.abs(x[:, None] - own[None, :]), axis=1))
    return np.column_stack(columns)


def test_coherent_bins():
    assert measure.coherent_frequency(1987, 4096) == pytest.approx(97.021484375e6)
    assert measure.nearest_bin(97e6, 4096) == 1987
    assert measure.nearest_bin(10e6, 4096) % 2 == 1
    with pytest.raises(ValueError, match="odd"):
        measure.coherent_frequency(1986, 4096)


def test_levels_from_margins_follow_a_shifted_level():
    moved = IDEAL.copy()
    moved[20] += 0.3 * IDEAL_LSB
    levels = measure.levels_from_margins(ramp_margins(moved))
    assert levels == pytest.approx(moved, abs=1e-5)
    assert measure.transition_error(levels, IDEAL) == pytest.approx(0.3, abs=1e-3)


def test_transition_error_takes_the_worst_in_either_order():
    high = IDEAL.copy()
    high[5] += 0.25 * IDEAL_LSB
    low = IDEAL.copy()
    low[40] -= 0.1 * IDEAL_LSB
    assert measure.transition_error(high, low) == pytest.approx(0.25)
    assert measure.transition_error(low, high) == pytest.approx(0.25)
    assert measure.transition_error(IDEAL + 2 * IDEAL_LSB, IDEAL) == pytest.approx(2.0)


def test_transition_error_refuses_a_short_or_garbled_set():
    with pytest.raises(ValueError, match="63"):
        measure.transition_error(IDEAL[:62], IDEAL[:62])
    garbled = IDEAL.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure.transition_error(garbled, IDEAL)


def test_histogram_of_an_ideal_ramp_is_flat():
    x = np.linspace(-0.45, 0.45, 40960)
    codes = np.clip(np.floor(x / IDEAL_LSB) + 32, 0, 63).astype(int)
    dnl, inl = measure.histogram_linearity(codes)
    assert np.max(np.abs(dnl)) < 0.01
    assert np.max(np.abs(inl)) < 0.02


def test_histogram_finds_a_wide_code():
    x = np.linspace(-0.45, 0.45, 40960)
    levels = IDEAL.copy()
    levels[30] += 0.5 * IDEAL_LSB
    codes = np.searchsorted(levels, x)
    dnl, _ = measure.histogram_linearity(codes)
    # code 30 grows by half an LSB and code 31 shrinks by as much
    assert dnl[29] == pytest.approx(0.5, abs=0.02)
    assert dnl[30] == pytest.approx(-0.5, abs=0.02)


def test_histogram_needs_both_end_codes():
    with pytest.raises(ValueError, match="both end codes"):
        measure.histogram_linearity(np.arange(1, 63).repeat(10))


def test_code_comparison_counts_differences():
    model = np.array([0, 10, 20, 30, 63])
    transistor = np.array([0, 11, 20, 28, 63])
    result = measure.compare_codes(model, transistor)
    assert result["differing"] == 2
    assert result["max_difference"] == 2
    assert result["mean_difference"] == pytest.approx(0.2)
    with pytest.raises(ValueError, match="length"):
        measure.compare_codes(model, transistor[:4])


def test_reading_codes():
    assert measure.read_codes(CASES / "model_codes.txt").tolist() == [3, 17, 32, 48, 63, 40, 21, 0]
    with pytest.raises(ValueError, match="no such file"):
        measure.read_codes(CASES / "absent.txt")
    with pytest.raises(ValueError, match="integer"):
        measure.read_codes(CASES / "model_codes_garbled.txt")


def test_parameters_round_trip(tmp_path):
    params = parameters.nominal()
    parameters.save(params, tmp_path / "params.json")
    assert parameters.load(tmp_path / "params.json") == params
    parameters.write_include(params, tmp_path / "params.svh")
    text = (tmp_path / "params.svh").read_text()
    assert "stage_gain[15] = 3.000000000e+00;" in text


def test_parameters_refuse_a_missing_or_garbled_set(tmp_path):
    params = parameters.nominal()
    del params["ring_load_ratio"]
    with pytest.raises(ValueError, match="missing"):
        parameters.check(params)
    params = parameters.nominal()
    params["stage_gain"] = params["stage_gain"][:15]
    with pytest.raises(ValueError, match="16 values"):
        parameters.check(params)
    params = parameters.nominal()
    params["folder_knee"][2] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        parameters.check(params)
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(ValueError, match="not a parameter file"):
        parameters.load(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text(json.dumps([1, 2]))
    with pytest.raises(ValueError, match="not a parameter file"):
        parameters.load(tmp_path / "list.json")


def model_sine(phase=0.3, count=64, signal_bin=7):
    """Codes of an ideal 6-bit converter for a 0.39 V sine, as the model's records hold."""
    x = 0.39 * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + phase)
    return np.clip(np.floor(x / IDEAL_LSB) + 32, 0, 63).astype(int)


@pytest.mark.parametrize("dead", [np.zeros(64, dtype=int), np.full(64, 40)])
@pytest.mark.parametrize("place", ["first", "last"])
def test_worst_sndr_fails_on_a_dead_record_in_either_order(dead, place):
    good = [model_sine(0.3), model_sine(1.1)]
    records = [dead, *good] if place == "first" else [*good, dead]
    with pytest.raises(ValueError):
        measure.worst_sndr(records, 7, 0.39)


@pytest.mark.parametrize("place", ["first", "last"])
def test_worst_sndr_fails_on_codes_far_from_the_input_in_either_order(place):
    narrow = np.clip(model_sine(), 20, 44)
    good = [model_sine(0.3), model_sine(1.1)]
    records = [narrow, *good] if place == "first" else [*good, narrow]
    with pytest.raises(ValueError, match="codes 20 to 44"):
        measure.worst_sndr(records, 7, 0.39)


def test_worst_sndr_takes_the_lowest():
    noisy = model_sine(0.3).copy()
    noisy[::5] += 1
    worst, values = measure.worst_sndr([model_sine(1.1), noisy], 7, 0.39)
    assert worst == min(values) == values[1]
    assert values[0] > values[1]
    with pytest.raises(ValueError, match="no record"):
        measure.worst_sndr([], 7, 0.39)


def test_record_sndr_of_a_dead_record_fails():
    with pytest.raises(ValueError, match="codes 0 to 0"):
        measure.record_sndr(np.zeros(64, dtype=int), 7, 0.39)
