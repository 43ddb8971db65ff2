"""Coherent spectrum figures."""

import math

import numpy as np


# A bin holds less than this fraction of count^2 only through rounding: a sine of a millionth of
# a code a peak puts 0.5e-12 count^2 in its bin.
EMPTY_BIN = 1e-12


def sndr(samples, signal_bin):
    """SNDR in dB of a coherently sampled record, without a window.

    The signal is the power in signal_bin, and noise and distortion are
    the power in every other bin up to N/2, with DC left out. A record
    with no power in the signal bin, or with none outside it, is no
    quantised sine (a record of one code throughout has neither), so it
    raises ValueError in place of an SNDR of minus or plus infinity.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError("the record must be one-dimensional")
    count = samples.size
    if count < 4 or count & (count - 1):
        raise ValueError(f"the record length {count} is not a power of two of at least 4")
    if not np.all(np.isfinite(samples)):
        point = int(np.argmin(np.isfinite(samples)))
        raise ValueError(f"the record holds a non-finite value at sample {point}")

    # check coherence
    if signal_bin != int(signal_bin):
        raise ValueError(f"the signal bin {signal_bin} is not an integer")
    signal_bin = int(signal_bin)
    if not 0 < signal_bin < count // 2:
        raise ValueError(f"the signal bin {signal_bin} lies outside 1 to {count // 2 - 1}")
    if math.gcd(signal_bin, count) != 1:
        raise ValueError(
            f"the signal bin {signal_bin} shares a factor with the record length {count}, "
            "so the record repeats and is not coherent"
        )

    # take the one-sided power of every bin
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:count // 2] *= 2

    signal = power[signal_bin]
    noise = power[1:signal_bin].sum() + power[signal_bin + 1:].sum()
    empty = EMPTY_BIN * count ** 2
    if signal <= empty:
        raise ValueError(f"the record holds no power in the signal bin {signal_bin}"
                         + (", and no power in any other bin: it holds one value throughout" if noise <= empty else ""))
    if noise <= empty:
        raise ValueError("the record holds no noise or distortion at all, which no quantised record does")
    return 10 * math.log10(signal / noise)


def sine_codes(samples, amplitude, bits, full_scale=0.8):
    """Check that a record's codes span what a sine of amplitude (V peak, differential) gives.

    The ideal converter puts such a sine on the codes mid +/- amplitude / LSB, clipped to the
    range. A record whose lowest or highest code lies more than an eighth of the codes from that
    is no record of this input (a stopped encoder, a stuck bit, a wrong bench) and raises
    ValueError. Returns the record's lowest and highest codes."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("the record must be one-dimensional and not empty")
    if not np.all(np.isfinite(samples)):
        point = int(np.argmin(np.isfinite(samples)))
        raise ValueError(f"the record holds a non-finite value at sample {point}")
    count = 2 ** int(bits)
    lsb = full_scale / count
    low = max(count / 2 - amplitude / lsb, 0)
    high = min(count / 2 + amplitude / lsb, count - 1)
    slack = count / 8
    lowest, highest = samples.min(), samples.max()
    if abs(lowest - low) > slack or abs(highest - high) > slack:
        raise ValueError(f"the record spans codes {lowest:g} to {highest:g}, where a sine of {amplitude:g} V peak "
                         f"gives about {low:.1f} to {high:.1f}: more than {slack:g} codes off at one end")
    return lowest, highest


def sine_sndr(samples, signal_bin, amplitude, bits, full_scale=0.8):
    """SNDR in dB of a coherent record of codes from a sine of amplitude (V peak, differential),
    after checking that its codes span that sine's (sine_codes)."""
    sine_codes(samples, amplitude, bits, full_scale)
    return sndr(samples, signal_bin)


def harmonic_bin(signal_bin, order, count):
    """Bin of the order-th harmonic of signal_bin, aliased into 0 to count / 2."""
    folded = (order * int(signal_bin)) % count
    return min(folded, count - folded)


def harmonic_dbc(samples, signal_bin, order):
    """Power of the order-th harmonic against the signal, in dBc, from the same spectrum as sndr."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    target = harmonic_bin(signal_bin, order, count)
    if target in (0, int(signal_bin)):
        raise ValueError(f"harmonic {order} of bin {signal_bin} aliases onto DC or the signal in {count} samples")
    power = np.abs(np.fft.rfft(samples)) ** 2
    if power[signal_bin] <= EMPTY_BIN * count ** 2:
        raise ValueError("the record holds no signal power")
    if power[target] <= 0:
        return -math.inf
    return 10 * math.log10(power[target] / power[signal_bin])


def enob(sndr_db):
    """Effective number of bits from SNDR in dB."""
    return (sndr_db - 1.76) / 6.02
