"""Tests of the overrange check (slif/overrange.py)."""

import numpy as np
import pytest

from slif import overrange_errors


def judged(codes, ovr, lowest, highest):
    return overrange_errors(np.array(codes), np.array(ovr), np.array(lowest), np.array(highest))


def test_clamped_codes_and_quiet_ovr_pass():
    # above, below, within, and one near the threshold that is not judged
    codes = [63, 0, 40, 63]
    ovr = [1, 1, 0, 0]
    lowest = [0.5, -0.8, -0.1, 0.38]
    highest = [0.8, -0.5, 0.2, 0.42]
    assert judged(codes, ovr, lowest, highest) == (0, 3)


@pytest.mark.parametrize("codes, ovr", [([62, 0, 40], [1, 1, 0]), ([63, 1, 40], [1, 1, 0]),
                                        ([63, 0, 40], [0, 1, 0]), ([63, 0, 40], [1, 1, 1])])
def test_each_wrong_word_is_counted_once(codes, ovr):
    lowest, highest = [0.5, -0.8, -0.1], [0.8, -0.5, 0.2]
    assert judged(codes, ovr, lowest, highest) == (1, 3)
    # the same samples in the other order
    assert judged(codes[::-1], ovr[::-1], lowest[::-1], highest[::-1]) == (1, 3)


def test_the_top_and_bottom_codes_are_not_swapped():
    # the bottom code above full scale and the top one below it are both wrong
    assert judged([0, 63], [1, 1], [0.5, -0.8], [0.8, -0.5]) == (2, 2)


def test_a_sample_whose_window_crosses_full_scale_is_not_judged():
    assert judged([10, 50], [1, 0], [-0.5, 0.3], [-0.3, 0.5]) == (0, 0)


def test_a_halved_input_is_within_full_scale():
    # 0.45 V halved lies within 0.35 V, so OVR high is then an error
    assert judged([63], [1], [0.5 / 2], [0.6 / 2]) == (1, 1)


@pytest.mark.parametrize("codes, ovr, lowest, highest", [
    ([63, 0], [1], [0.5, -0.8], [0.8, -0.5]),
    ([63], [2], [0.5], [0.8]),
    ([64], [1], [0.5], [0.8]),
    ([63], [1], [float("nan")], [0.8]),
    ([63], [1], [0.8], [0.5]),
    ([], [], [], []),
])
def test_garbled_input_fails(codes, ovr, lowest, highest):
    with pytest.raises(ValueError):
        judged(codes, ovr, lowest, highest)
