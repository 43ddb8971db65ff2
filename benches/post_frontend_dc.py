#!/usr/bin/env python3
"""Transition levels, DNL, INL and decoded codes from the front end's DC transfer."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slif import IDEAL_LSB, crossings, decode, dnl_inl, read_table  # noqa: E402

FINE = [f"in{j}" for j in range(16)]
COARSE = ["in24", "in40", "inw"]
CHECKED = [0, 1, 15, 16, 31, 32, 47, 48, 62, 63]


def levels_from(table):
    """The 63 transition levels from the comparator inputs of a DC sweep."""
    vd = table["v-sweep"]
    # Comparator j switches at transitions j + 1 + 16 i. Beyond full scale it also switches
    # at transitions 0 and 64, which are dropped.
    levels = np.full(63, np.nan)
    for j, name in enumerate(FINE):
        for level in crossings(vd, table[name]):
            candidates = np.arange(j + 1 - 16, 65, 16)
            transition = candidates[np.argmin(np.abs((candidates - 32) * IDEAL_LSB - level))]
            if not 1 <= transition <= 63:
                continue
            if not np.isnan(levels[transition - 1]):
                raise SystemExit(f"comparator {j} crosses twice near transition {transition}")
            levels[transition - 1] = level
    if np.any(np.isnan(levels)):
        raise SystemExit(f"no crossing found for transitions {list(np.flatnonzero(np.isnan(levels)) + 1)}")
    if np.any(np.diff(levels) <= 0):
        raise SystemExit("transition levels are out of order")
    return levels


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "transfer.dat"
    table = read_table(record, ["v-sweep", *FINE, *COARSE])
    vd = table["v-sweep"]
    print(f"read {record}: {len(vd)} points from {vd[0]:.3f} V to {vd[-1]:.3f} V")

    levels = levels_from(table)
    result = dnl_inl(levels)
    print(f"lsb_mv = {result.lsb * 1e3:.4f}")
    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")
    print(f"dnl_code1_lsb = {result.dnl[0]:.4f}")
    print(f"dnl_code62_lsb = {result.dnl[-1]:.4f}")
    print(f"offset_lsb = {(levels[31] / IDEAL_LSB):.4f}")

    # coarse thresholds
    for name, label in zip(COARSE, ("c24", "c40", "w")):
        for index, level in enumerate(crossings(vd, table[name])):
            print(f"{label}_threshold{index}_mv = {level * 1e3:.2f}")

    # decoded code at the middle of chosen codes
    # The middle is taken between the measured transition levels, so that a gain error of the
    # ladder does not count as a decoding error.
    errors = 0
    edges = np.concatenate([[levels[0] - result.lsb], levels, [levels[-1] + result.lsb]])
    for code in CHECKED:
        middle = (edges[code] + edges[code + 1]) / 2
        bits = [int(np.interp(middle, vd, table[name]) > 0) for name in FINE]
        coarse = [int(np.interp(middle, vd, table[name]) > 0) for name in COARSE]
        decoded, _ = decode(bits, *coarse)
        print(f"decoded_code{code} = {decoded}")
        errors += decoded != code
    print(f"decode_errors = {errors}")


if __name__ == "__main__":
    main()
