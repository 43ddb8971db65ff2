"""Tests of the model's mismatch draws."""

import numpy as np
import pytest

from model import mismatch

SIGMAS = {"stage_offset_v": 0.8e-3, "folder_offset_v": 1.2e-3, "comparator_offset_v": 0.4e-3,
          "ladder_segment_v": 0.05e-3, "input_noise_v": {"tt": 60e-6, "slow": 55e-6, "fast": 70e-6}}


def test_a_segment_error_moves_every_tap_below_it():
    segments = np.zeros(16)
    segments[0] = 1e-3
    errors = mismatch.tap_pair_errors(segments)
    # every tap from LT1 down falls by 1 mV and REFT does not, so only stage 0 (LT15 against
    # REFT) and stage 15 (REFT against LT15) see it
    assert errors[0] == pytest.approx(-1e-3)
    assert errors[15] == pytest.approx(1e-3)
    assert np.allclose(errors[1:15], 0.0)


def test_tap_pair_errors_are_odd_about_mid_scale():
    errors = mismatch.tap_pair_errors(np.random.default_rng(3).normal(0, 1e-3, 16))
    assert np.allclose(errors, -errors[::-1])


def test_a_draw_is_fixed_by_its_seed():
    gains = np.full(21, 3.0)
    first = mismatch.draw(SIGMAS, 7, "slow", gains)
    again = mismatch.draw(SIGMAS, 7, "slow", gains)
    other = mismatch.draw(SIGMAS, 8, "slow", gains)
    assert all(np.array_equal(first[name], again[name]) for name in ["stage", "folder", "comparator", "taps"])
    assert not np.array_equal(first["stage"], other["stage"])
    assert first["noise"] == pytest.approx(np.full(21, 3.0 * 55e-6 / np.sqrt(0.99)))


def test_the_draw_file_holds_the_91_values_in_order(tmp_path):
    values = mismatch.draw(SIGMAS, 1, "tt", np.full(21, 2.0))
    path = mismatch.write_draw(values, tmp_path / "draw.txt")
    numbers = path.read_text().split()
    assert len(numbers) == 91
    assert float(numbers[0]) == pytest.approx(values["stage"][0])
    assert float(numbers[16]) == pytest.approx(values["folder"][0])
    assert int(numbers[-1]) == 1


def test_comparator_gains_come_from_the_crossings():
    x = np.linspace(-0.5, 0.5, 1001)
    table = np.column_stack([x] + [2.0 * (x - 0.01 * j) for j in range(21)])
    assert mismatch.comparator_gains(table) == pytest.approx(np.full(21, 2.0))


def test_a_comparator_that_never_crosses_is_an_error():
    x = np.linspace(-0.5, 0.5, 1001)
    table = np.column_stack([x] + [x - 0.0005] * 20 + [np.ones_like(x)])
    with pytest.raises(ValueError, match="comparator 20"):
        mismatch.comparator_gains(table)


def test_a_sigma_file_without_a_figure_is_refused(tmp_path):
    path = tmp_path / "mismatch.json"
    path.write_text('{"stage_offset_v": 1e-3}')
    with pytest.raises(ValueError, match="missing"):
        mismatch.load_sigmas(path)
