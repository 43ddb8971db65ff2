"""Reference decoder of the comparator outputs."""

import pytest

from slif import decode


def comparators(code):
    """Ideal comparator outputs for the middle of a code, inside full scale."""
    fine = [int((code - j - 1) % 32 < 16 and code >= j + 1) for j in range(16)]
    return fine, int(code >= 24), int(code >= 40), int(8 <= code < 56), 1, 0


@pytest.mark.parametrize("code", range(64))
def test_every_code(code):
    assert decode(*comparators(code)) == (code, 0)


@pytest.mark.parametrize("code", [16, 31, 32, 47])
def test_coarse_thresholds_off_by_eight(code):
    fine, _, _, w, clo, chi = comparators(code)
    assert decode(fine, int(code >= 16), int(code >= 32), w, clo, chi)[0] == code
    assert decode(fine, int(code >= 31), int(code >= 47), w, clo, chi)[0] == code


def test_clamps_beyond_full_scale():
    # Past +412 mV the fine code wraps to 0, and past -412 mV to 31.
    assert decode([0] * 16, 1, 1, 0, 1, 1) == (63, 1)
    assert decode([0] * 15 + [1], 0, 0, 0, 0, 0) == (0, 1)


def test_overrange_follows_its_own_comparators():
    # Between full scale and 400 mV the code sits at 0 or 63 with OVR low.
    fine, c24, c40, w, _, _ = comparators(63)
    assert decode(fine, c24, c40, w, 1, 0) == (63, 0)
    assert decode(fine, c24, c40, w, 1, 1) == (63, 1)
    fine, c24, c40, w, _, _ = comparators(0)
    assert decode(fine, c24, c40, w, 1, 0) == (0, 0)
    assert decode(fine, c24, c40, w, 0, 0) == (0, 1)


def test_overrange_clamps_a_limited_fine_code():
    # Beyond about 440 mV every fine signal sits near zero, so f4 and the rest are offsets.
    pattern = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0]
    assert decode(pattern, 0, 0, 0, 0, 0) == (0, 1)
    assert decode(pattern, 1, 1, 0, 1, 1) == (63, 1)


def test_overrange_does_not_wait_for_the_clamp():
    # The fine code has not wrapped yet, so the clamp is off, but the input is past 400 mV.
    fine, c24, c40, w, _, _ = comparators(63)
    assert decode(fine, c24, c40, w, 1, 1)[1] == 1


def test_swapped_overrange_bits_are_not_accepted():
    fine, c24, c40, w, clo, chi = comparators(32)
    assert decode(fine, c24, c40, w, chi, clo)[1] == 1


def test_single_bubble_is_removed():
    fine, *coarse = comparators(10)
    fine[3] = 0
    assert decode(fine, *coarse) == (10, 0)


def test_reversed_comparator_order_is_not_accepted():
    fine, *coarse = comparators(5)
    assert decode(list(reversed(fine)), *coarse)[0] != 5


def test_wrong_width_raises():
    with pytest.raises(ValueError, match="16 fine comparators"):
        decode([0] * 15, 0, 0, 1, 1, 0)
