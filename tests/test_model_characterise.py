"""Tests of the model's block characterisation."""

import numpy as np
import pytest

from model import characterise


def test_unloaded_ring_leaves_the_drivers_alone():
    assert characterise.coupling(0.0) == pytest.approx(np.eye(4))


def test_ring_loading_solves_the_node_equations():
    ratio = 0.5
    open_circuit = np.array([0.2, -0.1, 0.05, 0.3])
    drivers = characterise.coupling(ratio) @ open_circuit
    extended = np.concatenate([[-drivers[3]], drivers, [-drivers[0]]])
    for m in range(4):
        current = (drivers[m] - open_circuit[m]) + ratio * (2 * drivers[m] - extended[m] - extended[m + 2])
        assert current == pytest.approx(0.0, abs=1e-12)


def test_interpolation_weights_and_the_complemented_comparator():
    drivers = np.array([[1.0, 0.0, 0.0, 0.0]])
    inputs = characterise.interpolate(drivers)[0]
    # comparator j reads fine signal j - 1; fine signals 0..3 sit 0..3 quarters past FA
    assert inputs[1:5] == pytest.approx([1.0, 0.75, 0.5, 0.25])
    assert inputs[5:13] == pytest.approx(np.zeros(8))
    # fine signals 13..15 run from FD toward FA-, so they carry -FA by 1/4, 2/4 and 3/4
    assert inputs[14:16] == pytest.approx([-0.25, -0.5])
    assert inputs[0] == pytest.approx(0.75)


def test_folder_alternates_its_pairs_and_takes_the_dummy():
    stages = np.full((1, 16), -1.0)
    low = characterise.folder_outputs(stages, [2.0] * 4, [0.1] * 4, [8.0] * 4, [1.0] * 4)
    assert low[0] == pytest.approx([-0.2] * 4, rel=1e-3)
    stages[0, 0] = 1.0
    one_crossed = characterise.folder_outputs(stages, [2.0] * 4, [0.1] * 4, [8.0] * 4, [1.0] * 4)
    assert one_crossed[0, 0] == pytest.approx(0.2, rel=1e-3)
    assert one_crossed[0, 1:] == pytest.approx([-0.2] * 3, rel=1e-3)


def test_tap_levels_pair_stage_k_with_taps_15_minus_k_and_k():
    table = {"reft_tap": np.array([1.6375])}
    for tap in range(1, 17):
        table[f"lt{tap}"] = np.array([1.6375 - 0.025 * tap])
    levels = characterise.tap_levels(table)[0]
    assert levels[0] == pytest.approx(-0.375)
    assert levels[7] == pytest.approx(-0.025)
    assert levels[15] == pytest.approx(0.375)


def test_clock_delays_from_a_known_timing_run():
    time = np.linspace(0, 22.5e-9, 22501)
    period = 5e-9

    def square(delay):
        return np.where(((time - 2.5e-9 - delay) % period) < period / 2, 1.0, -1.0) * (time > 2.5e-9 + delay)

    table = {
        "time": time,
        "external": square(0.0) - 0.5 * (time <= 2.5e-9),
        "internal": square(36e-12) - 0.5 * (time <= 2.5e-9 + 36e-12),
        "out": 0.6 + 0.6 * np.sign(np.sin(np.pi * (time - 2.5e-9 - 36e-12 - 610e-12) / period)),
        "dclk": 0.6 + 0.6 * square(600e-12),
    }
    params, _ = characterise.clock({}, table, 1.2)
    assert params["sample_delay_s"] == pytest.approx(36e-12, abs=2e-12)
    assert params["output_delay_s"] == pytest.approx(610e-12, abs=2e-12)
    assert params["dclk_delay_s"] == pytest.approx(600e-12, abs=2e-12)


def test_clock_refuses_a_run_without_edges():
    time = np.linspace(0, 10e-9, 101)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError, match="too few"):
        characterise.clock({}, {"time": time, "external": flat, "internal": flat, "out": flat, "dclk": flat}, 1.2)
