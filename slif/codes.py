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
