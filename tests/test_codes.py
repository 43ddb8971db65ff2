"""Reference decoder of the comparator outputs."""

import pytest

from slif import decode


def comparators(code):
    """Ideal comparator outputs for the middle of a code."""
    fine = [int((code - j - 1) % 32 < 16 and code >= j + 1) for j in range(16)]
    return fine, int(code >= 24), int(code >= 40), int(8 <= code < 56)


@pytest.mark.parametrize("code", range(64))
def test_every_code(code):
    fine, c24, c40, w = comparators(code)
    assert decode(fine, c24, c40, w) == (code, 0)


@pytest.mark.parametrize("code", [16, 31, 32, 47])
def test_coarse_thresholds_off_by_eight(code):
    fine, _, _, w = comparators(code)
    assert decode(fine, int(code >= 16), int(code >= 32), w)[0] == code
    assert decode(fine, int(code >= 31), int(code >= 47), w)[0] == code


def test_clamps_beyond_full_scale():
    # Past +412 mV the fine code wraps to 0, and past -412 mV to 31.
    assert decode([0] * 16, 1, 1, 0) == (63, 1)
    assert decode([0] * 15 + [1], 0, 0, 0) == (0, 1)


def test_single_bubble_is_removed():
    fine, c24, c40, w = comparators(10)
    fine[3] = 0
    assert decode(fine, c24, c40, w) == (10, 0)


def test_reversed_comparator_order_is_not_accepted():
    fine, c24, c40, w = comparators(5)
    assert decode(list(reversed(fine)), c24, c40, w)[0] != 5


def test_wrong_width_raises():
    with pytest.raises(ValueError, match="16 fine comparators"):
        decode([0] * 15, 0, 0, 1)
