"""Tests of the model in Verilator on an ideal parameter set."""

import numpy as np
import pytest

from model import measure, parameters, runner


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return runner.compile_model(parameters.nominal(), folder), folder


def test_ideal_model_converts_a_sine(executable):
    path, folder = executable
    codes, _ = runner.run_model(path, folder, "sine", mode="sine", frequency=measure.coherent_frequency(7, 64),
                                amplitude=0.39, phase=0.0, reads=12 + 64)
    record = measure.record(codes, 12, 64)
    assert record.min() <= 2 and record.max() >= 61
    assert measure.record_sndr(record, 7, 0.39) > 34


def test_ideal_model_follows_a_ramp(executable):
    path, folder = executable
    codes, overrange, margins = runner.run_model(path, folder, "ramp", mode="ramp", start=-0.45, stop=0.45,
                                                 reads=400, margins=True)
    record = codes[20:]
    assert np.all(np.diff(record) >= 0)
    assert record[0] == 0 and record[-1] == 63
    assert overrange[20] == 1 and overrange[200] == 0 and overrange[-1] == 1
    # the nominal curves interpolate within 0.3 LSB, and the set is symmetric about mid-scale
    levels = measure.levels_from_margins(margins[20:])
    assert measure.transition_error(levels, (np.arange(1, 64) - 32) * 0.0125) < 0.4
    assert np.max(np.abs(levels + levels[::-1])) < 0.01 * 0.0125


def test_garbled_parameters_do_not_reach_the_simulator(tmp_path):
    params = parameters.nominal()
    params["stage_gain"][3] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        runner.compile_model(params, tmp_path)
