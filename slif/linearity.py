"""Transition levels and static linearity."""

from typing import NamedTuple

import numpy as np

from slif._checks import ascending, integer_codes

IDEAL_LSB = 0.0125

# comparators of the circular code of SLIF's 64 codes and of SLIF8's 256
COMPARATORS = {64: 16, 256: 32}


class Linearity(NamedTuple):
    """DNL of codes 1 to n - 1 and INL of transitions 1 to n, in LSB."""

    dnl: np.ndarray
    inl: np.ndarray
    dnl_max: float
    inl_max: float
    lsb: float


def transition_levels(x, codes, code_count=64):
    """Transition levels T[1] to T[code_count - 1] of an ascending sweep.

    Element k - 1 of the result is T[k], the input at which the code,
    interpolated linearly between sweep points, first reaches k - 1/2.  For
    a single code step this is the midpoint of the two points around it.
    """
    x = ascending(x, "sweep")
    codes = integer_codes(codes, code_count)
    if codes.size != x.size:
        raise ValueError(f"the sweep has {x.size} points but {codes.size} codes")

    levels = np.empty(code_count - 1)
    for k in range(1, code_count):
        # find the first point at or above code k
        reached = np.flatnonzero(codes >= k)
        if reached.size == 0:
            raise ValueError(
                f"transition {k} is never reached, the highest code in the sweep is {codes.max()}"
            )
        point = reached[0]
        if point == 0:
            raise ValueError(
                f"transition {k} lies below the sweep, which starts at code {codes[0]}"
            )

        # interpolate across the step
        below, above = codes[point - 1], codes[point]
        fraction = (k - 0.5 - below) / (above - below)
        levels[k - 1] = x[point - 1] + fraction * (x[point] - x[point - 1])
    return levels


def crossings(x, y, direction="both"):
    """Zero crossings of a sampled signal, by linear interpolation.

    direction is "both", "rising" (negative to positive) or "falling".
    A run of exact zeros between opposite signs counts once, at its middle.
    """
    if direction not in ("both", "rising", "falling"):
        raise ValueError(f"direction must be both, rising or falling, not {direction!r}")
    x = ascending(x, "x")
    y = np.asarray(y, dtype=float)
    if y.shape != x.shape:
        raise ValueError(f"x has {x.size} points but y has {y.size}")
    if not np.all(np.isfinite(y)):
        raise ValueError(f"y holds a non-finite value at point {int(np.argmin(np.isfinite(y)))}")

    # pair each nonzero sample with the next one
    nonzero = np.flatnonzero(y != 0)
    first, second = nonzero[:-1], nonzero[1:]
    change = np.sign(y[first]) != np.sign(y[second])
    if direction == "rising":
        change &= y[second] > 0
    elif direction == "falling":
        change &= y[second] < 0
    first, second = first[change], second[change]

    # interpolate adjacent pairs, take the middle of a zero run
    adjacent = second == first + 1
    result = np.empty(first.size)
    a, b = first[adjacent], second[adjacent]
    result[adjacent] = x[a] - y[a] * (x[b] - x[a]) / (y[b] - y[a])
    a, b = first[~adjacent], second[~adjacent]
    result[~adjacent] = 0.5 * (x[a + 1] + x[b - 1])
    return result


def circular_levels(x, signals, span=0.44, lsb=IDEAL_LSB, code_count=64):
    """The code_count - 1 transition levels of a circular thermometer code of code_count / 4
    comparators (16 for SLIF's 64 codes, 32 for SLIF8's 256).

    signals[j] is comparator j's input or output over the ascending sweep x, and with n
    comparators comparator j switches at transitions j + 1 + n i, at about
    (j + 1 + n i - code_count / 2) * lsb. Each crossing goes to the nearest of those
    transitions.  Crossings beyond +/-span and those that land on transitions 0 and
    code_count, just outside full scale, are dropped.
    """
    if code_count not in COMPARATORS:
        raise ValueError(f"no circular code of {code_count} codes")
    count = COMPARATORS[code_count]
    if len(signals) != count:
        raise ValueError(f"{count} comparator signals expected, not {len(signals)}")
    x = ascending(x, "sweep")
    lsb = _positive_lsb(lsb)
    middle = code_count // 2

    # assign every crossing to its transition
    levels = np.full(code_count - 1, np.nan)
    for j, signal in enumerate(signals):
        candidates = np.arange(j + 1 - count, code_count + count, count)
        for level in crossings(x, signal):
            if abs(level) > span:
                continue
            transition = candidates[np.argmin(np.abs((candidates - middle) * lsb - level))]
            if not 1 <= transition <= code_count - 1:
                continue
            if not np.isnan(levels[transition - 1]):
                raise ValueError(f"comparator {j} crosses twice near transition {transition}")
            levels[transition - 1] = level

    # every transition once, in order
    missing = np.flatnonzero(np.isnan(levels)) + 1
    if missing.size:
        raise ValueError(f"no crossing found for transitions {missing.tolist()}")
    if np.any(np.diff(levels) <= 0):
        first = int(np.argmax(np.diff(levels) <= 0)) + 1
        raise ValueError(f"transition levels {first} and {first + 1} are out of order")
    return levels


def dnl_inl(levels, lsb=None):
    """DNL and INL by the endpoint method.

    With lsb None the LSB is (T[n] - T[1]) / (n - 1), so INL is zero at both
    ends.  A given lsb keeps the line through T[1] but with that slope.
    """
    levels = _levels(levels)
    count = levels.size
    if lsb is None:
        lsb = (levels[-1] - levels[0]) / (count - 1)
    lsb = _positive_lsb(lsb)

    widths = np.diff(levels) / lsb
    dnl = widths - 1
    inl = (levels - levels[0]) / lsb - np.arange(count)
    return _result(dnl, inl, lsb)


def dnl_inl_ideal(levels, lsb=IDEAL_LSB):
    """DNL and INL against the ideal LSB and the ideal levels (k - n/2 - 1/2) * lsb.

    For 63 levels the ideal T[k] is (k - 32) * lsb, with 12.5 mV by default.
    """
    levels = _levels(levels)
    count = levels.size
    lsb = _positive_lsb(lsb)

    middle = (count + 1) / 2
    ideal = (np.arange(1, count + 1) - middle) * lsb
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - ideal) / lsb
    return _result(dnl, inl, lsb)


def _result(dnl, inl, lsb):
    return Linearity(
        dnl=dnl,
        inl=inl,
        dnl_max=float(np.max(np.abs(dnl))),
        inl_max=float(np.max(np.abs(inl))),
        lsb=float(lsb),
    )


def _levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError("at least two transition levels are needed")
    if not np.all(np.isfinite(levels)):
        missing = np.flatnonzero(~np.isfinite(levels)) + 1
        raise ValueError(f"transition levels {missing.tolist()} are not finite")
    if levels[-1] <= levels[0]:
        raise ValueError(
            f"the last transition level ({levels[-1]:.6g}) is not above the first "
            f"({levels[0]:.6g}), so the levels are reversed or flat"
        )
    return levels


def _positive_lsb(lsb):
    lsb = float(lsb)
    if not (np.isfinite(lsb) and lsb > 0):
        raise ValueError(f"the LSB must be positive and finite, not {lsb}")
    return lsb
