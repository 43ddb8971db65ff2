"""Tests of the code histogram."""

import numpy as np
import pytest

from slif import code_histogram, missing_codes


def test_histogram_counts_every_code():
    codes = [0, 5, 5, 63, 5, 0]
    histogram = code_histogram(codes)
    assert histogram.size == 64
    assert histogram[0] == 2 and histogram[5] == 3 and histogram[63] == 1
    assert histogram.sum() == len(codes)


def test_full_ramp_misses_nothing():
    ramp = np.repeat(np.arange(64), 3)
    assert missing_codes(ramp) == 0
    assert missing_codes(ramp[::-1]) == 0


@pytest.mark.parametrize("absent, count", [([0], 1), ([63], 1), ([0, 63], 2), ([1, 31, 32, 62], 4)])
def test_absent_codes_are_counted(absent, count):
    codes = np.setdiff1d(np.arange(64), absent)
    assert missing_codes(codes) == count
    assert missing_codes(codes[::-1]) == count


def test_smaller_code_count():
    assert missing_codes([0, 1, 3], code_count=4) == 1
    assert missing_codes([0, 1, 3]) == 61


@pytest.mark.parametrize("bad", [[0, 64], [3, -1], [0, 2.5], [0, np.nan]])
def test_codes_outside_the_range_fail(bad):
    with pytest.raises(ValueError, match="point 1"):
        missing_codes(bad)


def test_empty_record_fails():
    with pytest.raises(ValueError, match="no codes"):
        code_histogram([])
