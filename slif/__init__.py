"""SLIF measurement code."""

from slif.codes import decode
from slif.histogram import code_histogram, missing_codes
from slif.linearity import (
    IDEAL_LSB,
    Linearity,
    circular_levels,
    crossings,
    dnl_inl,
    dnl_inl_ideal,
    transition_levels,
)
from slif.overrange import overrange_errors
from slif.records import RecordError, read_table, sample_codes
from slif.spectrum import enob, harmonic_bin, harmonic_dbc, sine_codes, sine_sndr, sndr

__all__ = [
    "IDEAL_LSB",
    "Linearity",
    "RecordError",
    "circular_levels",
    "code_histogram",
    "crossings",
    "decode",
    "dnl_inl",
    "dnl_inl_ideal",
    "enob",
    "harmonic_bin",
    "harmonic_dbc",
    "missing_codes",
    "overrange_errors",
    "read_table",
    "sample_codes",
    "sine_codes",
    "sine_sndr",
    "sndr",
    "transition_levels",
]
