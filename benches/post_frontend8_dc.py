#!/usr/bin/env python3
"""SLIF8's transition levels, DNL, INL and codes beyond full scale from the front end's DC transfer."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from post_frontend_dc import bits_at, overrange_errors, print_linearity, read_transfer  # noqa: E402
from slif import circular_levels, crossings  # noqa: E402
from slif.codes import decode8  # noqa: E402

LSB = 0.003125
CODES = 256
RING = [f"in{j}" for j in range(32)]
MASTERS = [f"m{j}" for j in range(32)]
COARSE = [f"mxcc{i}" for i in range(8)]
COARSE_INPUTS = [f"inxcc{i}" for i in range(8)]
OVERRANGE_POINTS = [-0.8, -0.6, -0.45, -0.41, -0.39, 0.39, 0.41, 0.45, 0.6, 0.8]
SPAN = 0.41


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "transfer.dat"
    table = read_transfer(record, (*RING, *COARSE_INPUTS, *MASTERS, *COARSE))
    vd = table["v-sweep"]
    print(f"read {record}: {len(vd)} points from {vd[0]:.3f} V to {vd[-1]:.3f} V")

    # levels at the tracking masters and at the ring taps
    try:
        levels = circular_levels(vd, [table[name] for name in MASTERS], span=SPAN, lsb=LSB, code_count=CODES)
        ring_levels = circular_levels(vd, [table[name] for name in RING], span=SPAN, lsb=LSB, code_count=CODES)
    except ValueError as error:
        raise SystemExit(f"transition levels: {error}")
    print_linearity(levels, ring_levels, LSB)

    # coarse thresholds at the masters, in LSB from their codes
    for index, name in enumerate(COARSE):
        found = crossings(vd, table[name])
        if len(found) != 1:
            raise SystemExit(f"coarse comparator {index} crosses {len(found)} times")
        print(f"coarse{index}_threshold_mv = {found[0] * 1e3:.2f}")

    # code and OVR beyond full scale
    def decode_point(point):
        return decode8(bits_at(table, MASTERS, vd, point), bits_at(table, COARSE, vd, point))

    print(f"ovr_errors = {overrange_errors(table, levels, OVERRANGE_POINTS, decode_point)}")


if __name__ == "__main__":
    main()
