#!/usr/bin/env python3
"""Gain-stage gain against its cascodes' VCE, from cascode_floor's sweep of their bases."""
import os
import sys
from pathlib import Path

import numpy as np

STAGE = 8
# the cascode VCE of the reference gain, and the gain's share that sets the floor
REFERENCE_V = 0.4
SHARES = {"cascode_floor_v": 0.95, "cascode_floor_1pct_v": 0.99}


def read(path):
    """The columns of a wrdata table with its names, the scale first."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape} values under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def floor(vce, gain, share):
    """The cascode VCE, falling along the sweep, at which the gain first drops under share of
    its reference; an error if it never does."""
    below = np.nonzero(gain < share)[0]
    if below.size == 0 or below[0] == 0:
        raise SystemExit(f"the gain stays over {share:.0%} of its reference down to {vce[-1]:.4f} V")
    j = below[0]
    return float(np.interp(share, [gain[j], gain[j - 1]], [vce[j], vce[j - 1]]))


def main():
    table = read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "floor.dat")
    lift = table[next(iter(table))]
    inputs = np.unique(np.round(table["v(diff)"], 9))
    if inputs.size != 3:
        raise SystemExit(f"expected three inputs around the crossing, found {inputs.size}")
    rows = [table["v(diff)"].round(9) == value for value in inputs]
    out = [table[f"v(g{STAGE}p)"][row] - table[f"v(g{STAGE}n)"][row] for row in rows]
    lifts = lift[rows[1]]
    print(f"read {len(lift)} points: {lifts.size} lifts from {lifts[0]:+.3f} to {lifts[-1]:+.3f} V at "
          + ", ".join(f"{value * 1e3:.2f}" for value in inputs) + " mV")
    gain = (out[2] - out[0]) / (inputs[2] - inputs[0])
    middle = rows[1]
    vce = np.minimum(table[f"v(g{STAGE}p)"][middle] - table[f"v(xcore.sp{STAGE})"][middle],
                     table[f"v(g{STAGE}n)"][middle] - table[f"v(xcore.sn{STAGE})"][middle])
    if np.any(np.diff(vce) >= 0):
        raise SystemExit("the cascode VCE does not fall along the sweep")
    reference = float(np.interp(REFERENCE_V, vce[::-1], gain[::-1]))
    print(f"gain_reference = {reference:.4f}")
    print(f"cascode_vce_nominal_v = {np.interp(0.0, lifts, vce):.4f}")
    print(f"gain_nominal = {np.interp(0.0, lifts, gain):.4f}")
    for name, share in SHARES.items():
        print(f"{name} = {floor(vce, gain / reference, share):.4f}")


if __name__ == "__main__":
    main()
