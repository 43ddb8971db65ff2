"""Argument checks."""

import numpy as np


def ascending(x, label):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise ValueError(f"the {label} needs at least two points")
    if not np.all(np.isfinite(x)):
        point = int(np.argmin(np.isfinite(x)))
        raise ValueError(f"the {label} holds a non-finite value at point {point}")
    steps = np.diff(x)
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise ValueError(
            f"the {label} is not ascending at point {point} "
            f"({x[point - 1]:.6g} then {x[point]:.6g})"
        )
    return x


def integer_codes(codes, code_count):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes given")
    if codes.dtype.kind == "f":
        if not np.all(np.isfinite(codes)):
            point = int(np.argmin(np.isfinite(codes)))
            raise ValueError(f"the code at point {point} is not finite")
        fractional = codes != np.round(codes)
        if np.any(fractional):
            point = int(np.argmax(fractional))
            raise ValueError(f"the code at point {point} ({codes[point]}) is not an integer")
    elif codes.dtype.kind not in "iub":
        raise ValueError(f"codes must be integers, not {codes.dtype}")
    codes = codes.astype(np.int64)
    outside = (codes < 0) | (codes >= code_count)
    if np.any(outside):
        point = int(np.argmax(outside))
        raise ValueError(
            f"the code at point {point} ({codes[point]}) lies outside 0 to {code_count - 1}"
        )
    return codes
