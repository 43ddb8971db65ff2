"""Tests of coherent SNDR and ENOB."""

import math

import numpy as np
import pytest

from slif import enob, harmonic_bin, harmonic_dbc, sine_codes, sine_sndr, sndr

COUNT = 128
BIN = 17
SAMPLE = np.arange(COUNT)


def tone(amplitude, frequency_bin, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency_bin * SAMPLE / COUNT + phase)


@pytest.mark.parametrize("spur_bin", [1, 3, 5, 51, 63])
def test_added_tone_sets_the_sndr(spur_bin):
    record = tone(1.0, BIN) + tone(0.01, spur_bin, 0.7)
    assert sndr(record, BIN) == pytest.approx(40.0, abs=1e-9)


def test_twice_the_spur_costs_6_db():
    weak = sndr(tone(1.0, BIN) + tone(0.05, 3), BIN)
    strong = sndr(tone(1.0, BIN) + tone(0.1, 3), BIN)
    assert weak - strong == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_spur_at_nyquist_is_counted_once():
    record = tone(1.0, BIN) + 0.01 * (-1.0) ** SAMPLE
    assert sndr(record, BIN) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-9)


def test_dc_is_left_out():
    record = tone(1.0, BIN) + tone(0.01, 9)
    assert sndr(record + 31.5, BIN) == pytest.approx(sndr(record, BIN), abs=1e-9)


def test_spreading_noise_over_bins_adds_power():
    record = tone(1.0, BIN) + tone(0.01, 3) + tone(0.01, 5) + tone(0.02, 7)
    assert sndr(record, BIN) == pytest.approx(10 * math.log10(1 / 6e-4), abs=1e-9)


def test_wrong_signal_bin_is_not_silent():
    record = tone(1.0, BIN) + tone(0.01, 5)
    with pytest.raises(ValueError, match="no power in the signal bin 19"):
        sndr(record, 19)
    assert sndr(record, 5) == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("phase", [0.0, 0.3, 1.0, 2.0])
def test_ideal_6_bit_quantiser_is_near_theory(phase):
    full_scale = 0.4
    lsb = 0.0125
    codes = np.clip(np.floor(tone(full_scale, BIN, phase) / lsb) + 32, 0, 63)
    value = sndr(codes, BIN)
    assert value == pytest.approx(6.02 * 6 + 1.76, abs=0.6)
    assert enob(value) == pytest.approx(6.0, abs=0.1)


def test_quantiser_of_fewer_bits_is_worse():
    lsb = 0.05
    codes = np.clip(np.floor(tone(0.4, BIN) / lsb) + 8, 0, 15)
    assert sndr(codes, BIN) == pytest.approx(6.02 * 4 + 1.76, abs=1.0)


def test_enob():
    assert enob(1.76) == 0
    assert enob(6.02 * 6 + 1.76) == pytest.approx(6.0)
    assert enob(32.0) == pytest.approx(5.0233, abs=1e-4)


@pytest.mark.parametrize("count", [100, 127, 129, 2])
def test_length_not_a_power_of_two_fails(count):
    with pytest.raises(ValueError, match="not a power of two"):
        sndr(np.sin(np.arange(count)), 1)


@pytest.mark.parametrize(
    "signal_bin, message",
    [
        (0, "outside 1 to 63"),
        (64, "outside 1 to 63"),
        (70, "outside 1 to 63"),
        (16, "shares a factor"),
        (34, "shares a factor"),
        (17.5, "not an integer"),
    ],
)
def test_bad_signal_bin_fails(signal_bin, message):
    with pytest.raises(ValueError, match=message):
        sndr(tone(1.0, BIN), signal_bin)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_record_fails(bad):
    record = tone(1.0, BIN)
    record[40] = bad
    with pytest.raises(ValueError, match="non-finite value at sample 40"):
        sndr(record, BIN)


def test_third_harmonic_aliases_into_the_first_nyquist_zone():
    assert harmonic_bin(5, 3, 32) == 15
    assert harmonic_bin(15, 3, 32) == 13
    assert harmonic_bin(17, 3, 128) == 51


def test_third_harmonic_is_read_against_the_signal():
    count = 32
    sample = np.arange(count)
    record = np.sin(2 * np.pi * 15 * sample / count) + 0.01 * np.sin(2 * np.pi * 45 * sample / count + 0.4)
    assert harmonic_dbc(record, 15, 3) == pytest.approx(-40.0, abs=1e-9)


def test_harmonic_on_the_signal_is_not_silent():
    with pytest.raises(ValueError):
        harmonic_dbc(tone(1.0, 32) + tone(0.01, 3), 32, 3)


def quantised(phase=0.0, bits=6, amplitude=0.39):
    lsb = 0.8 / 2 ** bits
    return np.clip(np.floor(tone(amplitude, BIN, phase) / lsb) + 2 ** (bits - 1), 0, 2 ** bits - 1)


@pytest.mark.parametrize("code", [0, 40, 63])
def test_record_of_one_code_has_no_sndr(code):
    with pytest.raises(ValueError, match="no power in the signal bin 17, and no power in any other bin"):
        sndr(np.full(COUNT, float(code)), BIN)


def test_record_of_zeros_has_no_sndr():
    with pytest.raises(ValueError, match="one value throughout"):
        sndr(np.zeros(COUNT), BIN)


def test_record_without_signal_power_fails():
    with pytest.raises(ValueError, match="no power in the signal bin 17$"):
        sndr(32 + 8 * np.sin(2 * np.pi * 5 * SAMPLE / COUNT), BIN)


def test_record_without_noise_fails():
    with pytest.raises(ValueError, match="no noise or distortion at all"):
        sndr(32 + 16 * np.cos(2 * np.pi * BIN * SAMPLE / COUNT), BIN)


def test_constant_record_has_no_harmonic():
    with pytest.raises(ValueError, match="no signal power"):
        harmonic_dbc(np.full(32, 40.0), 5, 3)


def test_quantised_sine_spans_its_codes():
    assert sine_codes(quantised(), 0.39, 6) == (0, 63)
    assert sine_sndr(quantised(0.3), BIN, 0.39, 6) == pytest.approx(sndr(quantised(0.3), BIN))
    assert sine_codes(quantised(bits=8), 0.39, 8) == (3, 252)


@pytest.mark.parametrize("record, message", [
    (np.full(COUNT, 40.0), "codes 40 to 40"),
    (np.zeros(COUNT), "codes 0 to 0"),
    (quantised(amplitude=0.2), "codes 16 to 48"),
    (np.clip(quantised(), 0, 48), "codes 0 to 48"),
    (quantised() + 10, "codes 10 to 73"),
])
def test_codes_far_from_the_input_fail(record, message):
    with pytest.raises(ValueError, match=message):
        sine_sndr(record, BIN, 0.39, 6)


def test_eight_bit_record_of_six_bit_codes_fails():
    with pytest.raises(ValueError, match="codes 0 to 63"):
        sine_codes(quantised(), 0.39, 8)


def test_non_finite_code_fails_the_range_check():
    record = quantised()
    record[3] = np.nan
    with pytest.raises(ValueError, match="non-finite value at sample 3"):
        sine_codes(record, 0.39, 6)
