"""Codes and OVR of inputs beyond full scale."""

import numpy as np

from slif._checks import integer_codes


def overrange_errors(codes, ovr, lowest, highest, beyond=0.45, inside=0.35, code_count=64):
    """Count the samples whose D or OVR is wrong, and the samples judged.

    lowest and highest are each sample's least and greatest input (V, differential) over
    the time in which it can have been taken. A sample above +beyond throughout must read
    the top code with OVR high, one below -beyond the bottom code with OVR high, and one
    within +/-inside throughout must have OVR low. Samples near the thresholds are not judged.
    """
    codes = integer_codes(codes, code_count)
    ovr = np.asarray(ovr)
    lowest = np.asarray(lowest, dtype=float)
    highest = np.asarray(highest, dtype=float)
    if not ovr.shape == lowest.shape == highest.shape == codes.shape:
        raise ValueError(f"{codes.size} codes need as many OVR bits and input extremes")
    if not np.all(np.isin(ovr, (0, 1))):
        raise ValueError("OVR must be 0 or 1")
    if not (np.all(np.isfinite(lowest)) and np.all(np.isfinite(highest))):
        raise ValueError("an input extreme is not finite")
    if np.any(lowest > highest):
        raise ValueError("an input's least value lies above its greatest")
    if not 0 < inside < beyond:
        raise ValueError(f"inside ({inside}) must be positive and under beyond ({beyond})")

    above = lowest > beyond
    below = highest < -beyond
    within = (lowest > -inside) & (highest < inside)
    wrong = (above & ((codes != code_count - 1) | (ovr != 1))) | (below & ((codes != 0) | (ovr != 1))) | (within & (ovr != 0))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(above | below | within))
