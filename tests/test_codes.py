"""Reference decoder of the comparator outputs."""

import pytest

from slif import decode
from slif.codes import decode8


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


def comparators8(code, shift=0.0):
    """SLIF8's ideal comparator outputs for the middle of a code, the coarse thresholds moved by
    shift LSB; beyond full scale the fine code runs on to the middle of the ring and holds."""
    if code > 255:
        state = min(code - 256, 31)
    elif code < 0:
        state = max(code + 64, 32)
    else:
        state = code % 64
    fine = [int((state - 1 - j) % 64 < 32) for j in range(32)]
    coarse = [int(code + 0.5 > 16 + 32 * i + shift) for i in range(8)]
    return fine, coarse


@pytest.mark.parametrize("code", range(256))
def test_every_code_of_slif8(code):
    assert decode8(*comparators8(code)) == (code, 0)


@pytest.mark.parametrize("shift", [-15, 15])
def test_slif8_coarse_thresholds_off_by_fifteen(shift):
    assert all(decode8(*comparators8(code, shift))[0] == code for code in range(256))


def test_slif8_clamps_beyond_full_scale():
    for code in [256, 280, 300, 383]:
        assert decode8(*comparators8(code)) == (255, 1)
    for code in [-1, -20, -40, -128]:
        assert decode8(*comparators8(code)) == (0, 1)


def test_slif8_one_wrong_comparator_costs_at_most_one_code():
    for code in range(256):
        fine, coarse = comparators8(code)
        for j in range(32):
            flipped = list(fine)
            flipped[j] ^= 1
            assert abs(decode8(flipped, coarse)[0] - code) <= 1
