"""Tests of the record reader and the code sampler."""

import math
import re

import numpy as np
import pytest

import make_cases
from slif import RecordError, read_table, sample_codes

BITS = make_cases.BIT_NAMES
FIRST_SAMPLE = 0.6 * make_cases.PERIOD


def read_bits(path):
    table = read_table(path, ["time"] + BITS)
    return table["time"], [table[name] for name in BITS]


def test_reads_ngspice_record(cases):
    table = read_table(cases / "rc_step.txt", ["time", "v(out)", "v(in)"])
    assert set(table) == {"time", "v(out)", "v(in)"}
    assert table["time"][0] == 0
    assert table["time"][-1] == pytest.approx(5e-9)
    assert table["v(in)"][-1] == pytest.approx(1.0)

    # check the RC response at one and two time constants
    out = np.interp([1e-9, 2e-9], table["time"], table["v(out)"])
    assert out == pytest.approx([1 - math.exp(-1), 1 - math.exp(-2)], abs=2e-3)


def test_picks_columns_by_name(cases):
    time, bits = read_bits(cases / "codes.txt")
    assert np.max(bits[0]) == pytest.approx(make_cases.HIGH)
    codes = sample_codes(time, bits, FIRST_SAMPLE, make_cases.PERIOD, len(make_cases.CODES), 0.6)
    assert codes.tolist() == make_cases.CODES


def test_column_names_ignore_case(cases):
    table = read_table(cases / "codes.txt", ["TIME", "V(D0)"])
    assert table["V(D0)"].size == len(make_cases.code_rows())


def test_reversed_bit_order_gives_other_codes(cases):
    time, bits = read_bits(cases / "codes.txt")
    codes = sample_codes(time, bits[::-1], FIRST_SAMPLE, make_cases.PERIOD, len(make_cases.CODES), 0.6)
    mirrored = [int(f"{code:06b}"[::-1], 2) for code in make_cases.CODES]
    assert codes.tolist() == mirrored
    assert codes.tolist() != make_cases.CODES


def test_threshold_sets_the_bits(cases):
    time, bits = read_bits(cases / "codes.txt")
    count = len(make_cases.CODES)
    assert sample_codes(time, bits, FIRST_SAMPLE, make_cases.PERIOD, count, 1.3).tolist() == [0] * count
    assert sample_codes(time, bits, FIRST_SAMPLE, make_cases.PERIOD, count, -0.1).tolist() == [63] * count


def test_samples_between_points_interpolate():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 0.0, 1.2])
    codes = sample_codes(time, [wave], 1.4, 0.2, 3, 0.6)
    assert codes.tolist() == [0, 1, 1]


def test_record_ending_before_last_sample_fails(cases):
    time, bits = read_bits(cases / "short_record.txt")
    with pytest.raises(RecordError, match=r"record ends at 3\.5e-08 s, before sample 7 at 3\.8e-08 s"):
        sample_codes(time, bits, FIRST_SAMPLE, make_cases.PERIOD, len(make_cases.CODES), 0.6)
    codes = sample_codes(time, bits, FIRST_SAMPLE, make_cases.PERIOD, 7, 0.6)
    assert codes.tolist() == make_cases.CODES[:7]


def test_sample_before_record_fails():
    with pytest.raises(RecordError, match="before the record starts"):
        sample_codes([1.0, 2.0], [[0.0, 1.0]], 0.5, 0.1, 2, 0.5)


def test_mismatched_bit_length_fails():
    with pytest.raises(RecordError, match="bit 1 has 2 points where time has 3"):
        sample_codes([0.0, 1.0, 2.0], [[0, 0, 1], [0, 1]], 0.5, 0.5, 2, 0.5)


def test_time_running_backwards_fails():
    with pytest.raises(RecordError, match="time runs backwards at point 2"):
        sample_codes([0.0, 1.0, 0.5], [[0, 0, 1]], 0.1, 0.1, 2, 0.5)


@pytest.mark.parametrize(
    "name, message",
    [
        ("truncated.txt", r"truncated\.txt, line 38: 3 fields where the header has 7"),
        ("cut_number.txt", r"cut_number\.txt, line 38: '1\.20000000e\+' is not a number"),
        ("garbled.txt", r"garbled\.txt, line 7: '6\.00000000x-09' is not a number"),
        ("ragged.txt", r"ragged\.txt, line 5: 8 fields where the header has 7"),
        ("not_finite.txt", r"not_finite\.txt, line 10: 'nan' is not a finite number"),
        ("blank_inside.txt", r"blank_inside\.txt, line 13: blank line inside the table"),
        ("no_names.txt", r"no_names\.txt, line 1: numbers where the vector names should be"),
        ("header_only.txt", r"header_only\.txt: empty table, no rows after the vector names"),
        ("empty.txt", r"empty\.txt, line 1: empty table, no vector names"),
    ],
)
def test_broken_record_fails_with_file_and_line(cases, name, message):
    with pytest.raises(RecordError, match=message):
        read_table(cases / name, ["time"] + BITS)


def test_missing_file_fails(cases):
    with pytest.raises(RecordError, match=r"absent\.txt: no such file"):
        read_table(cases / "absent.txt", ["time"])


def test_missing_column_fails(cases):
    message = re.escape("codes.txt, line 1: no column 'v(d6)' among time v(d5)")
    with pytest.raises(RecordError, match=message):
        read_table(cases / "codes.txt", ["time", "v(d6)"])


def test_record_error_is_a_value_error():
    assert issubclass(RecordError, ValueError)
