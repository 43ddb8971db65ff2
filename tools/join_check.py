#!/usr/bin/env python3
"""Compare SLIF8's joined 128-sample sine with the same record run whole."""
import argparse
import csv
import sys
from pathlib import Path

# the joined ENOB must equal the whole record's within this
LIMIT_BITS = 0.02


def figure(values, row, where="tt"):
    with open(values, newline="") as handle:
        found = [line["value"] for line in csv.DictReader(handle) if line["row"] == row and line["where"] == where]
    if len(found) != 1:
        raise SystemExit(f"{values}: {len(found)} values of {row} at {where}, not one")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("joined", type=Path, help="values.csv of the segmented run")
    parser.add_argument("whole", type=Path, help="values.csv of the whole run")
    args = parser.parse_args()

    joined = figure(args.joined, "enob8_typical")
    whole = figure(args.whole, "enob8_whole")
    difference = joined - whole
    print(f"joined ENOB {joined:.3f} bits, whole {whole:.3f} bits, difference {difference:+.3f} bits")
    if abs(difference) > LIMIT_BITS:
        print(f"FAIL: the joined record differs by more than {LIMIT_BITS} bit")
        return 1
    print(f"PASS: within {LIMIT_BITS} bit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
