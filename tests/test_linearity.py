"""Tests of transition levels, crossings, DNL and INL."""

import numpy as np
import pytest

from slif import IDEAL_LSB, circular_levels, crossings, dnl_inl, dnl_inl_ideal, transition_levels

LSB = 0.0125
IDEAL = (np.arange(1, 64) - 32) * LSB


def quantise(x, levels=IDEAL):
    return np.searchsorted(levels, x, side="right")


def sweep_between_points(step=LSB / 10):
    """A sweep whose points lie exactly halfway between multiples of step."""
    count = int(round(0.9 / step))
    return (np.arange(count) + 0.5) * step - 0.45


def levels_from_deviations(deviations):
    """Ideal levels moved by the given LSB amounts, keyed by transition."""
    levels = IDEAL.copy()
    for transition, shift in deviations.items():
        levels[transition - 1] += shift * LSB
    return levels


# transition levels
def test_ideal_quantiser_levels_are_exact():
    x = sweep_between_points()
    levels = transition_levels(x, quantise(x))
    assert levels.size == 63
    assert levels == pytest.approx(IDEAL, abs=1e-12)


def test_levels_follow_a_shifted_quantiser():
    moved = levels_from_deviations({1: 0.3, 40: -0.2, 63: 0.1})
    x = sweep_between_points()
    levels = transition_levels(x, quantise(x, moved))
    assert np.max(np.abs(levels - moved)) <= LSB / 20 + 1e-12
    assert levels[0] > IDEAL[0] + 0.2 * LSB
    assert levels[39] < IDEAL[39] - 0.1 * LSB


def test_level_lies_at_the_step_midpoint():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    codes = np.array([0, 0, 1, 2])
    levels = transition_levels(x, codes, code_count=3)
    assert levels.tolist() == [1.5, 2.5]


def test_skipped_code_splits_the_step():
    x = np.array([0.0, 1.0, 2.0])
    codes = np.array([0, 1, 3])
    levels = transition_levels(x, codes, code_count=4)
    assert levels.tolist() == pytest.approx([0.5, 1.25, 1.75])


def test_first_arrival_counts_when_the_code_flickers():
    x = np.arange(6.0)
    codes = np.array([0, 1, 0, 1, 2, 2])
    assert transition_levels(x, codes, code_count=3).tolist() == [0.5, 3.5]


def test_descending_sweep_fails():
    x = sweep_between_points()[::-1]
    with pytest.raises(ValueError, match="sweep is not ascending at point 1"):
        transition_levels(x, quantise(x))


def test_reversed_codes_fail():
    x = sweep_between_points()
    with pytest.raises(ValueError, match="transition 1 lies below the sweep, which starts at code 63"):
        transition_levels(x, quantise(x)[::-1])


def test_unreached_transition_is_named():
    x = sweep_between_points()
    codes = np.minimum(quantise(x), 60)
    with pytest.raises(ValueError, match="transition 61 is never reached, the highest code in the sweep is 60"):
        transition_levels(x, codes)


def test_code_outside_range_fails():
    with pytest.raises(ValueError, match=r"code at point 2 \(64\) lies outside 0 to 63"):
        transition_levels([0.0, 1.0, 2.0], [0, 1, 64])


def test_sweep_and_codes_must_match():
    with pytest.raises(ValueError, match="3 points but 2 codes"):
        transition_levels([0.0, 1.0, 2.0], [0, 1])


# crossings
def test_crossings_of_a_ramp_pair():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([-1.0, 3.0, 1.0, -1.0])
    assert crossings(x, y).tolist() == [0.25, 2.5]
    assert crossings(x, y, "rising").tolist() == [0.25]
    assert crossings(x, y, "falling").tolist() == [2.5]


def test_crossings_of_a_sine():
    frequency = 97e6
    x = np.linspace(0, 2 / frequency, 401)[:-1] + 0.5 / frequency / 200
    y = np.sin(2 * np.pi * frequency * x)
    half = 0.5 / frequency
    assert crossings(x, y, "rising") == pytest.approx([2 * half], rel=1e-9)
    assert crossings(x, y, "falling") == pytest.approx([half, 3 * half], rel=1e-9)
    assert crossings(x, -y, "rising") == pytest.approx([half, 3 * half], rel=1e-9)


def test_zero_run_counts_once_at_its_middle():
    x = np.arange(5.0)
    assert crossings(x, np.array([-1.0, 0.0, 0.0, 2.0, 2.0])).tolist() == [1.5]
    assert crossings(x, np.array([1.0, 0.0, 1.0, 1.0, 1.0])).size == 0


def test_crossings_need_ascending_x():
    with pytest.raises(ValueError, match="x is not ascending at point 2"):
        crossings([0.0, 1.0, 1.0], [-1.0, 1.0, 2.0])


# endpoint DNL and INL
def test_ideal_levels_give_zero_errors():
    result = dnl_inl(IDEAL)
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert result.dnl.size == 62 and result.inl.size == 63
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert np.max(np.abs(result.inl)) < 1e-9


def test_halved_lsb_is_caught():
    result = dnl_inl(IDEAL, lsb=LSB / 2)
    assert result.dnl == pytest.approx(np.ones(62))
    assert result.inl == pytest.approx(np.arange(63.0))
    assert result.dnl_max == pytest.approx(1.0)


def test_gain_error_drops_out_of_the_endpoint_figures():
    result = dnl_inl(1.1 * IDEAL + 0.003)
    assert result.lsb == pytest.approx(1.1 * LSB)
    assert result.dnl_max < 1e-9 and result.inl_max < 1e-9


def test_one_moved_level():
    result = dnl_inl(levels_from_deviations({10: 0.3}))
    assert result.dnl[8] == pytest.approx(0.3)
    assert result.dnl[9] == pytest.approx(-0.3)
    assert result.inl[9] == pytest.approx(0.3)
    assert np.count_nonzero(np.abs(result.dnl) > 1e-9) == 2
    assert np.count_nonzero(np.abs(result.inl) > 1e-9) == 1


@pytest.mark.parametrize(
    "first, middle, last, worst",
    [
        (0.4, -0.15, -0.25, 0.4),
        (-0.25, -0.15, 0.4, 0.4),
        (-0.45, 0.15, 0.3, 0.45),
        (0.3, 0.15, -0.45, 0.45),
    ],
)
def test_peak_dnl_in_either_order(first, middle, last, worst):
    widths = np.ones(62)
    widths[0] += first
    widths[29] += middle
    widths[61] += last
    levels = np.concatenate([[IDEAL[0]], IDEAL[0] + np.cumsum(widths) * LSB])
    result = dnl_inl(levels)
    assert result.dnl[0] == pytest.approx(first)
    assert result.dnl[61] == pytest.approx(last)
    assert result.dnl_max == pytest.approx(worst)


@pytest.mark.parametrize(
    "second, last_but_one, worst",
    [
        (0.3, -0.2, 0.3),
        (-0.2, 0.3, 0.3),
        (-0.35, 0.1, 0.35),
        (0.1, -0.35, 0.35),
    ],
)
def test_peak_inl_in_either_order(second, last_but_one, worst):
    result = dnl_inl(levels_from_deviations({2: second, 62: last_but_one}))
    assert result.inl[1] == pytest.approx(second)
    assert result.inl[61] == pytest.approx(last_but_one)
    assert result.inl[0] == 0 and result.inl[62] == pytest.approx(0, abs=1e-12)
    assert result.inl_max == pytest.approx(worst)


def test_reversed_levels_fail():
    with pytest.raises(ValueError, match="not above the first"):
        dnl_inl(IDEAL[::-1])
    with pytest.raises(ValueError, match="not above the first"):
        dnl_inl_ideal(IDEAL[::-1])


def test_bad_lsb_fails():
    with pytest.raises(ValueError, match="LSB must be positive"):
        dnl_inl(IDEAL, lsb=-LSB)


def test_missing_level_fails():
    levels = IDEAL.copy()
    levels[5] = np.nan
    with pytest.raises(ValueError, match=r"transition levels \[6\] are not finite"):
        dnl_inl(levels)


# DNL and INL against the ideal levels
def test_ideal_reference_is_12_5_mv():
    assert IDEAL_LSB == 0.0125
    result = dnl_inl_ideal(IDEAL)
    assert result.lsb == LSB
    assert result.dnl_max < 1e-9 and result.inl_max < 1e-9


def test_ideal_reference_sees_gain_and_offset():
    result = dnl_inl_ideal(1.1 * IDEAL)
    assert result.dnl == pytest.approx(np.full(62, 0.1))
    assert result.inl[0] == pytest.approx(-3.1)
    assert result.inl[62] == pytest.approx(3.1)

    shifted = dnl_inl_ideal(IDEAL - 0.5 * LSB)
    assert shifted.inl == pytest.approx(np.full(63, -0.5))
    assert shifted.dnl_max < 1e-9


def test_ideal_reference_with_halved_lsb_is_caught():
    result = dnl_inl_ideal(IDEAL, lsb=LSB / 2)
    assert result.dnl == pytest.approx(np.ones(62))
    assert result.inl[0] == pytest.approx(-31.0)
    assert result.inl[62] == pytest.approx(31.0)


@pytest.mark.parametrize(
    "first, last, worst",
    [(0.3, -0.2, 0.3), (-0.2, 0.3, 0.3), (-0.35, 0.1, 0.35), (0.1, -0.35, 0.35)],
)
def test_peak_ideal_inl_at_either_end(first, last, worst):
    result = dnl_inl_ideal(levels_from_deviations({1: first, 63: last}))
    assert result.inl[0] == pytest.approx(first)
    assert result.inl[62] == pytest.approx(last)
    assert result.inl_max == pytest.approx(worst)
    assert result.dnl[0] == pytest.approx(-first)
    assert result.dnl[61] == pytest.approx(last)


# circular comparator code
def comparator_signals(x, shifts=None):
    """Sines that cross zero every 16 LSB, comparator j first at transition j + 1."""
    shifts = shifts or {}
    return [
        np.sin(np.pi * (x - (j + 1 - 32) * LSB - shifts.get(j, 0.0)) / (16 * LSB)) for j in range(16)
    ]


def circular_sweep():
    return np.linspace(-0.6, 0.6, 961)


def test_circular_levels_of_ideal_comparators():
    x = circular_sweep()
    assert circular_levels(x, comparator_signals(x)) == pytest.approx(IDEAL, abs=1e-5)


def test_circular_levels_follow_one_comparator_offset():
    x = circular_sweep()
    levels = circular_levels(x, comparator_signals(x, {5: 0.003}))
    moved = np.zeros(63)
    moved[[5, 21, 37, 53]] = 0.003
    assert levels == pytest.approx(IDEAL + moved, abs=1e-5)


def test_circular_levels_reject_reversed_comparators():
    x = circular_sweep()
    with pytest.raises(ValueError, match="out of order|twice|no crossing"):
        circular_levels(x, list(reversed(comparator_signals(x))))


def test_circular_levels_reject_a_halved_lsb():
    x = circular_sweep()
    with pytest.raises(ValueError):
        circular_levels(x, comparator_signals(x), lsb=LSB / 2)


def test_circular_levels_need_every_crossing():
    x = circular_sweep()
    signals = comparator_signals(x)
    signals[7] = np.ones_like(x)
    with pytest.raises(ValueError, match=r"no crossing found for transitions \[8, 24, 40, 56\]"):
        circular_levels(x, signals)


def test_circular_levels_need_sixteen_comparators():
    x = circular_sweep()
    with pytest.raises(ValueError, match="16 comparator signals"):
        circular_levels(x, comparator_signals(x)[:15])
