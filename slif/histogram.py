"""Code histograms."""

import numpy as np

from slif._checks import integer_codes


def code_histogram(codes, code_count=64):
    """Number of hits of every code from 0 to code_count - 1."""
    codes = integer_codes(codes, code_count)
    return np.bincount(codes, minlength=code_count)


def missing_codes(codes, code_count=64):
    """Number of codes from 0 to code_count - 1 that never appear."""
    return int(np.count_nonzero(code_histogram(codes, code_count) == 0))
