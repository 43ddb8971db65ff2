"""Tests of the model's curve, pole and delay fits."""

import numpy as np
import pytest

from model import fitting

X = np.linspace(-0.3, 0.3, 121)


# limiter fits
@pytest.mark.parametrize("gain, linear_range, knee, offset", [(2.94, 0.138, 2.7, -0.0747), (1.8, 0.11, 4.1, 0.02)])
def test_limiter_fit_recovers_its_parameters(gain, linear_range, knee, offset):
    fit = fitting.fit_limiter(X, fitting.limiter(X, gain, linear_range, knee, offset))
    assert fit["gain"] == pytest.approx(gain, rel=1e-6)
    assert fit["range"] == pytest.approx(linear_range, rel=1e-6)
    assert fit["knee"] == pytest.approx(knee, rel=1e-5)
    assert fit["offset"] == pytest.approx(offset, abs=1e-8)


def test_limiter_fit_keeps_an_inverting_gain():
    fit = fitting.fit_limiter(X, fitting.limiter(X, -3.0, 0.12, 2.5, 0.01))
    assert fit["gain"] == pytest.approx(-3.0, rel=1e-6)
    assert fit["offset"] == pytest.approx(0.01, abs=1e-8)


def test_limiter_slope_and_limit():
    assert fitting.limiter(1e-6, 3.0, 0.1, 2.5) == pytest.approx(3e-6, rel=1e-6)
    assert fitting.limiter(10.0, 3.0, 0.1, 2.5) == pytest.approx(0.3, rel=1e-3)
    assert fitting.limiter(-10.0, 3.0, 0.1, 2.5) == pytest.approx(-0.3, rel=1e-3)


def test_limiter_fit_refuses_a_flat_or_garbled_curve():
    with pytest.raises(ValueError, match="flat"):
        fitting.fit_limiter(X, np.zeros_like(X))
    garbled = fitting.limiter(X, 3.0, 0.1, 2.5)
    garbled[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fitting.fit_limiter(X, garbled)
    with pytest.raises(ValueError, match="points"):
        fitting.fit_limiter(X, fitting.limiter(X, 3.0, 0.1, 2.5)[:50])


# pole and delay fits
FREQUENCY = 97e6 * np.arange(1, 16)
DRIVE = np.exp(0.7j * np.arange(15)) / np.arange(1, 16)


def test_pole_and_delay_are_recovered():
    output = fitting.pole_delay_response(FREQUENCY, 1.3e9, 85e-12) * DRIVE
    pole, delays, left = fitting.fit_pole_delay(FREQUENCY, output, DRIVE)
    assert pole == pytest.approx(1.3e9, rel=0.01)
    assert delays[0] == pytest.approx(85e-12, abs=0.2e-12)
    assert left < 1e-3


def test_shared_pole_with_a_delay_each():
    delays = [60e-12, 120e-12, -20e-12]
    outputs = [fitting.pole_delay_response(FREQUENCY, 0.65e9, d) * DRIVE for d in delays]
    pole, fitted, _ = fitting.fit_pole_delay(FREQUENCY, outputs, [DRIVE] * 3)
    assert pole == pytest.approx(0.65e9, rel=0.01)
    assert fitted == pytest.approx(delays, abs=0.3e-12)


def test_delay_alone_and_its_sign():
    late = fitting.pole_delay_response(FREQUENCY, 0, 40e-12) * DRIVE
    early = fitting.pole_delay_response(FREQUENCY, 0, -40e-12) * DRIVE
    assert fitting.fit_pole_delay(FREQUENCY, late, DRIVE, pole_hz=0)[1][0] == pytest.approx(40e-12, abs=0.2e-12)
    assert fitting.fit_pole_delay(FREQUENCY, early, DRIVE, pole_hz=0)[1][0] == pytest.approx(-40e-12, abs=0.2e-12)


def test_pole_fit_refuses_a_zero_or_garbled_drive():
    with pytest.raises(ValueError, match="zero"):
        fitting.fit_pole_delay(FREQUENCY, DRIVE, np.zeros(15))
    with pytest.raises(ValueError, match="non-finite"):
        fitting.fit_pole_delay(FREQUENCY, np.full(15, np.nan), DRIVE)
    with pytest.raises(ValueError, match="every frequency"):
        fitting.fit_pole_delay(FREQUENCY, DRIVE[:10], DRIVE[:10])


# harmonics and crossing lags
def test_harmonics_of_a_known_waveform():
    time = np.linspace(0, 3 / 97e6, 3001)
    wave = 0.4 * np.sin(2 * np.pi * 97e6 * time) + 0.1 * np.cos(2 * np.pi * 3 * 97e6 * time)
    amplitude = fitting.harmonics(time, wave, 97e6, 4)
    assert amplitude[0] == pytest.approx(-0.4j, abs=1e-4)
    assert abs(amplitude[1]) < 1e-4
    assert amplitude[2] == pytest.approx(0.1, abs=1e-4)


def test_harmonics_need_a_whole_period():
    time = np.linspace(0, 0.5 / 97e6, 101)
    with pytest.raises(ValueError, match="less than a period"):
        fitting.harmonics(time, np.sin(2 * np.pi * 97e6 * time), 97e6, 3)


def test_crossing_lag_of_a_delayed_sine():
    time = np.linspace(0, 20e-9, 20001)
    leading = np.sin(2 * np.pi * 97e6 * time)
    assert fitting.crossing_lag(time, leading, np.sin(2 * np.pi * 97e6 * (time - 115e-12))) == pytest.approx(
        115e-12, abs=1e-13)


def test_crossing_lag_needs_crossings():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="no zero crossing"):
        fitting.crossing_lag(time, np.ones_like(time), np.sin(time * 1e10))


def test_crossing_lags_by_direction():
    time = np.linspace(0, 20e-9, 40001)
    omega = 2 * np.pi * 97e6
    leading = np.sin(omega * time)
    # 120 ps late and shifted down, so rising crossings trail by 140 ps and falling ones by 100 ps
    lagging = np.sin(omega * (time - 120e-12)) - np.sin(omega * 20e-12)
    assert np.mean(fitting.crossing_lags(time, leading, lagging, "rising")) == pytest.approx(140e-12, abs=0.5e-12)
    assert np.mean(fitting.crossing_lags(time, leading, lagging, "falling")) == pytest.approx(100e-12, abs=0.5e-12)


def test_lowpass_lags_a_ramp_by_its_time_constant():
    time = np.arange(0, 5e-9, 1e-12)
    ramp = np.clip(time - 1e-9, 0, None) * 1e9
    out = fitting.lowpass(time, ramp, 1e9)
    tau = 1 / (2 * np.pi * 1e9)
    late = time > 3e-9
    assert np.interp(2.0, out[late], time[late]) - np.interp(2.0, ramp[late], time[late]) == pytest.approx(tau, rel=0.01)
    assert fitting.lowpass(time, ramp, 0) == pytest.approx(ramp)


def test_lowpass_needs_a_uniform_grid():
    time = np.array([0.0, 1e-12, 3e-12, 4e-12, 5e-12])
    with pytest.raises(ValueError, match="uniform"):
        fitting.lowpass(time, np.ones(5), 1e9)


def test_balance_point_of_a_steep_master():
    x = np.arange(-0.05, 0.05, 0.005)
    signal = 3.5 * x
    offset = 0.0011
    master = 0.25 * np.tanh((signal - offset) / 0.004)
    assert fitting.balance_point(x, master, signal) == pytest.approx([offset], abs=1e-6)
    assert fitting.balance_point(x, -master, signal) == pytest.approx([offset], abs=1e-6)


def test_balance_point_needs_a_crossing():
    x = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="never crosses"):
        fitting.balance_point(x, np.ones(11), x)
