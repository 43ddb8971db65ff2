#!/usr/bin/env python3
"""Transition levels, DNL, INL and decoded codes from the front end's DC transfer."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slif import IDEAL_LSB, circular_levels, crossings, decode, dnl_inl, read_table  # noqa: E402

RING = [f"in{j}" for j in range(16)]
MASTERS = [f"m{j}" for j in range(16)]
COARSE_INPUTS = ["in24", "in40", "inw", "inlo", "inhi"]
COARSE = ["m24", "m40", "mw", "mlo", "mhi"]
COARSE_LABELS = ["c24", "c40", "w", "clo", "chi"]
CHECKED = [0, 1, 15, 16, 31, 32, 47, 48, 62, 63]
OVERRANGE_POINTS = [-0.6, -0.45, -0.41, -0.39, 0.39, 0.41, 0.45, 0.6]
OVERRANGE_THRESHOLD = 0.4


def read_transfer(path, columns=(*RING, *COARSE_INPUTS, *MASTERS, *COARSE)):
    """frontend_dc's table on its recorded pass, from the lowest input up, with v-sweep holding
    the differential input: every comparator's input and every master's output."""
    table = read_table(path, ["input", *columns])
    start = int(np.argmin(table["input"]))
    recorded = {name: values[start:] for name, values in table.items() if name != "input"}
    recorded["v-sweep"] = table["input"][start:]
    if len(recorded["v-sweep"]) < 2 or np.any(np.diff(recorded["v-sweep"]) <= 0):
        raise SystemExit(f"{path}: the recorded pass does not rise from the lowest input")
    return recorded


def master_levels(table):
    """The 63 transition levels at the masters."""
    return circular_levels(table["v-sweep"], [table[name] for name in MASTERS])


def bits_at(table, names, vd, point):
    return [int(np.interp(point, vd, table[name]) > 0) for name in names]


def point_label(point):
    sign = "m" if point < 0 else "p"
    return f"{sign}{abs(point) * 1e3:.0f}mv"


def print_linearity(levels, ring_levels, ideal_lsb):
    """Print the DNL and INL at the masters, with the end codes' DNL and the middle level's
    offset, and at the ring taps, which leave out the comparators' own offsets; return the
    masters' linearity."""
    result = dnl_inl(levels)
    last = len(levels) - 1
    print(f"lsb_mv = {result.lsb * 1e3:.4f}")
    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")
    print(f"dnl_code1_lsb = {result.dnl[0]:.4f}")
    print(f"dnl_code{last}_lsb = {result.dnl[-1]:.4f}")
    print(f"offset_lsb = {(levels[len(levels) // 2] / ideal_lsb):.4f}")
    ring = dnl_inl(ring_levels)
    print(f"ring_dnl_max_lsb = {ring.dnl_max:.4f}")
    print(f"ring_inl_max_lsb = {ring.inl_max:.4f}")
    return result


def overrange_errors(table, levels, points, decode_point):
    """Print the code and OVR at every point beyond full scale and count the wrong ones.

    The expected code counts the measured levels below the point, and OVR is expected
    exactly outside +/-400 mV. decode_point(point) gives the decoded code and OVR there.
    """
    vd = table["v-sweep"]
    errors = 0
    for point in points:
        if not vd[0] <= point <= vd[-1]:
            raise SystemExit(f"the sweep does not reach {point} V")
        decoded, overrange = decode_point(point)
        expected = int(np.searchsorted(levels, point))
        expected_overrange = int(abs(point) > OVERRANGE_THRESHOLD)
        label = point_label(point)
        print(f"code_at_{label} = {decoded}")
        print(f"ovr_at_{label} = {overrange}")
        errors += (decoded != expected) or (overrange != expected_overrange)
    return errors


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "transfer.dat"
    table = read_transfer(record)
    vd = table["v-sweep"]
    print(f"read {record}: {len(vd)} points from {vd[0]:.3f} V to {vd[-1]:.3f} V")

    # levels at the tracking masters, which count the comparators' own offsets
    try:
        levels = master_levels(table)
        ring_levels = circular_levels(vd, [table[name] for name in RING])
    except ValueError as error:
        raise SystemExit(f"transition levels: {error}")
    result = print_linearity(levels, ring_levels, IDEAL_LSB)
    print(f"lsb_error_percent = {(result.lsb / IDEAL_LSB - 1) * 100:.3f}")
    comparator_shift = (levels - ring_levels) / result.lsb
    print(f"comparator_shift_max_lsb = {np.max(np.abs(comparator_shift)):.4f}")
    print(f"comparator_shift_sigma_lsb = {np.std(comparator_shift):.4f}")

    # coarse thresholds at the masters
    for name, label in zip(COARSE, COARSE_LABELS):
        for index, level in enumerate(crossings(vd, table[name])):
            print(f"{label}_threshold{index}_mv = {level * 1e3:.2f}")
    for name, label in zip(COARSE[3:], COARSE_LABELS[3:]):
        for index, level in enumerate(crossings(vd, table[name])):
            print(f"{label}_threshold{index}_lsb = {(level - levels[31]) / result.lsb:.3f}")

    # decoded code at the middle of chosen codes
    # The middle is taken between the measured transition levels, so that a gain error of the
    # ladder does not count as a decoding error.
    errors = 0
    edges = np.concatenate([[levels[0] - result.lsb], levels, [levels[-1] + result.lsb]])
    for code in CHECKED:
        middle = (edges[code] + edges[code + 1]) / 2
        decoded, _ = decode(bits_at(table, MASTERS, vd, middle), *bits_at(table, COARSE, vd, middle))
        print(f"decoded_code{code} = {decoded}")
        errors += decoded != code
    print(f"decode_errors = {errors}")

    # code and OVR beyond full scale
    # The overrange quads sit on the ladder's ends, so their thresholds follow the ladder's
    # span, which mismatch between the ladder and the IREF resistor moves by a few percent;
    # the thresholds are printed in LSB from the middle too.
    def decode_point(point):
        return decode(bits_at(table, MASTERS, vd, point), *bits_at(table, COARSE, vd, point))

    print(f"ovr_errors = {overrange_errors(table, levels, OVERRANGE_POINTS, decode_point)}")


if __name__ == "__main__":
    main()
