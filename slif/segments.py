"""Long records joined from overlapping segments."""

import numpy as np


def join(segments, stride, overlap, circular):
    """Join segment k's codes, which start at record sample k x stride, into one record.

    Each segment holds stride + overlap codes. Its last overlap codes are the next segment's
    first, and for a circular record the last segment's are the first segment's. Returns the
    record and the number of overlapping samples whose codes differ. A circular record has
    len(segments) x stride samples, and another also the last segment's overlap.
    """
    if stride < 1 or overlap < 0:
        raise ValueError(f"stride must be at least 1 and overlap at least 0, not {stride} and {overlap}")
    if not segments:
        raise ValueError("no segments to join")
    segments = [np.asarray(codes, dtype=np.int64) for codes in segments]
    for index, codes in enumerate(segments):
        if codes.shape != (stride + overlap,):
            raise ValueError(f"segment {index} holds {codes.size} codes, not {stride + overlap}")

    # compare each overlap with the next segment's start
    neighbours = list(zip(segments, segments[1:]))
    if circular:
        neighbours.append((segments[-1], segments[0]))
    mismatches = sum(int(np.count_nonzero(this[stride:] != following[:overlap])) for this, following in neighbours)

    # keep each segment's first stride codes
    record = [codes[:stride] for codes in segments]
    if not circular:
        record.append(segments[-1][stride:])
    return np.concatenate(record), mismatches
