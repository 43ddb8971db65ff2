"""Figures of the model's runs."""

from pathlib import Path

import numpy as np

from slif import IDEAL_LSB, circular_levels, code_histogram, sine_sndr

SAMPLE_RATE = 200e6


def coherent_frequency(signal_bin, count, sample_rate=SAMPLE_RATE):
    """Input frequency of a coherent record; the bin must be odd to share no factor with 2^n."""
    if count & (count - 1) or count < 4:
        raise ValueError(f"the record length {count} is not a power of two")
    if signal_bin % 2 == 0 or not 0 < signal_bin < count // 2:
        raise ValueError(f"bin {signal_bin} is not an odd bin below {count // 2}")
    return signal_bin * sample_rate / count


def nearest_bin(frequency, count, sample_rate=SAMPLE_RATE):
    """The odd bin nearest to frequency in a record of count samples."""
    signal_bin = int(round(frequency * count / sample_rate))
    if signal_bin % 2 == 0:
        signal_bin += 1 if frequency * count / sample_rate > signal_bin else -1
    return min(max(signal_bin, 1), count // 2 - 1)


def record(codes, first, count):
    """count consecutive codes from read first on."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < first + count:
        raise ValueError(f"{codes.size} codes read, fewer than the {first + count} needed")
    return codes[first:first + count]


def record_sndr(codes, signal_bin, amplitude):
    """SNDR in dB of a coherent record of codes from a sine of amplitude (V peak, differential);
    a record that is no quantised sine of it raises ValueError (slif.sine_sndr)."""
    return sine_sndr(np.asarray(codes, dtype=float), signal_bin, amplitude, 6)


def worst_sndr(records, signal_bin, amplitude):
    """The lowest SNDR of several records, each checked as record_sndr checks one, so that a dead
    record fails wherever it stands in the list."""
    values = [record_sndr(codes, signal_bin, amplitude) for codes in records]
    if not values:
        raise ValueError("no record to take the worst of")
    return min(values), values


def levels_from_margins(margins, span=0.44):
    """Model transition levels from a slow ramp: input at each edge, then every comparator's margin."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 2 or margins.shape[1] < 17:
        raise ValueError("a margin table needs the input and 16 comparator columns")
    order = np.argsort(margins[:, 0])
    x = margins[order, 0]
    return circular_levels(x, [margins[order, 1 + j] for j in range(16)], span=span)


def transition_error(model_levels, transistor_levels, lsb=IDEAL_LSB):
    """Largest distance between two sets of 63 transition levels, in LSB."""
    model_levels = np.asarray(model_levels, dtype=float)
    transistor_levels = np.asarray(transistor_levels, dtype=float)
    if model_levels.shape != (63,) or transistor_levels.shape != (63,):
        raise ValueError("63 transition levels are needed on each side")
    if not (np.all(np.isfinite(model_levels)) and np.all(np.isfinite(transistor_levels))):
        raise ValueError("a transition level is not finite")
    return float(np.max(np.abs(model_levels - transistor_levels)) / lsb)


def histogram_linearity(codes, code_count=64):
    """DNL of codes 1 to code_count - 2 and INL at their upper edges from a ramp's code histogram.

    The ramp must overdrive both ends, so codes 0 and code_count - 1 collect the excess and are
    left out. The ideal width is the mean hit count of the inner codes.
    """
    hits = code_histogram(codes, code_count)
    inner = hits[1:-1].astype(float)
    if np.any(hits[[0, -1]] == 0):
        raise ValueError("the ramp does not reach both end codes, so the inner widths are not bounded")
    if inner.sum() == 0 or inner.mean() < 4:
        raise ValueError(f"only {inner.mean():.1f} hits a code on average, too few for a histogram")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    return dnl, inl


def compare_codes(model_codes, transistor_codes):
    """Sample-by-sample differences of two code records of the same length."""
    model_codes = np.asarray(model_codes, dtype=np.int64)
    transistor_codes = np.asarray(transistor_codes, dtype=np.int64)
    if model_codes.shape != transistor_codes.shape or model_codes.ndim != 1:
        raise ValueError(f"the records differ in length ({model_codes.size} and {transistor_codes.size} codes)")
    difference = model_codes - transistor_codes
    return {
        "samples": int(difference.size),
        "differing": int(np.count_nonzero(difference)),
        "max_difference": int(np.max(np.abs(difference))),
        "rms_difference": float(np.sqrt(np.mean(difference.astype(float) ** 2))),
        "mean_difference": float(np.mean(difference)),
    }


def read_codes(path):
    """One integer code a line, as post_converter.py writes sampled_codes.txt."""
    path = Path(path)
    try:
        lines = path.read_text().split()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    try:
        codes = np.array([int(line) for line in lines], dtype=np.int64)
    except ValueError:
        raise ValueError(f"{path}: not one integer code a line") from None
    if codes.size == 0:
        raise ValueError(f"{path}: no codes")
    if np.any((codes < 0) | (codes > 63)):
        raise ValueError(f"{path}: a code lies outside 0 to 63")
    return codes
