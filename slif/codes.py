"""Reference decoder of the comparator outputs, as the encoder forms the code."""


def _majority(a, b, c):
    return int(a + b + c >= 2)


def decode(fine, c24, c40, w, clo, chi):
    """Code and OVR for the 16 fine comparator bits (comparator 0 first) and the coarse bits.

    clo is high above -400 mV and chi above +400 mV. Outside them D is clamped and OVR set.
    """
    if len(fine) != 16:
        raise ValueError(f"16 fine comparators expected, not {len(fine)}")
    ring = [int(bit) for bit in fine] + [1 - int(bit) for bit in fine]
    corrected = [_majority(ring[j - 1], ring[j], ring[(j + 1) % 32]) for j in range(16)]
    f4 = corrected[15]
    ones = sum(corrected)
    fine_code = 32 - ones if f4 else ones
    msb = int(c40) if f4 else int(c24)
    overrange = int(bool(chi) or not clo)
    if not clo or (not w and not msb and f4):
        return 0, overrange
    if chi or (not w and msb and not f4):
        return 63, overrange
    return 32 * msb + fine_code, overrange


def decode8(fine, coarse):
    """SLIF8's code and OVR for the 32 fine comparator bits and the 8 coarse bits (codes 16, 48,
    ..., 240), each list first to last, as encoder8 forms them."""
    if len(fine) != 32 or len(coarse) != 8:
        raise ValueError(f"32 fine and 8 coarse comparators expected, not {len(fine)} and {len(coarse)}")
    fine = [int(bit) for bit in fine]
    coarse = [int(bit) for bit in coarse]
    ring = [1 - fine[31], *fine, 1 - fine[0]]
    corrected = [_majority(ring[j], ring[j + 1], ring[j + 2]) for j in range(32)]

    # the quarter of the 64-place ring that holds the edge, and the ones in its window
    low_vote = sum(corrected[5:10]) >= 3
    high_vote = sum(corrected[21:26]) >= 3
    quarter = 2 * (not low_vote) + (low_vote == high_vote)
    low_ones, high_ones = sum(corrected[:16]), sum(corrected[16:])
    fine_code = (16 * quarter + (16 - low_ones if high_vote else low_ones)
                 + (high_ones if low_vote else 16 - high_ones)) % 64
    f5 = fine_code >= 32

    # the coarse cycle, and the clamps at its ends
    upper = coarse[1] + coarse[3] + coarse[5] + coarse[7]
    lower = coarse[0] + coarse[2] + coarse[4] + coarse[6]
    if f5 and lower == 0:
        return 0, 1
    if not f5 and upper == 4:
        return 255, 1
    cycle = (lower - 1) % 4 if f5 else upper % 4
    return 64 * cycle + fine_code, 0
