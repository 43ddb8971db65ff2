#!/usr/bin/env python3
"""CPU minutes by bench and corner, as a Markdown table, from CI's sampled cpu.txt."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^\s*([0-9.]+) CPU min\s+(\S+)\s*$")
CORNERS = ["tt", "slow", "fast"]


def read(path):
    """(minutes, folder) of every sampled run folder; the total line is left out."""
    rows = []
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            rows.append((float(match.group(1)), match.group(2)))
        elif line.strip() and "sampled in all" not in line:
            raise SystemExit(f"{path}: unread line: {line}")
    if not rows:
        raise SystemExit(f"{path}: no sampled run folder")
    return rows


def place(folder):
    """(group, bench, column) of a run folder; column is a corner or 'other'."""
    parts = folder.split("/")
    if len(parts) >= 6 and parts[:2] == ["build", "signoff"] and parts[3] == "spec":
        config, bench, run = parts[2], parts[4], parts[5]
        group = config
    elif len(parts) >= 9 and parts[:2] == ["build", "signoff"] and parts[3] == "faults":
        config, bench, run = parts[2], parts[7], parts[8]
        group = f"{config}, fault {parts[4]}"
    else:
        return "outside the benches", "preparation, layout checks, flow and tests", "other"
    column = run if run in CORNERS else "other"
    return group, bench, column


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cpu", help="build/ci/cpu.txt of a CI run")
    args = parser.parse_args()

    # add up the run folders of each bench and column
    minutes = defaultdict(lambda: defaultdict(float))
    counts = defaultdict(lambda: defaultdict(int))
    for value, folder in read(args.cpu):
        group, bench, column = place(folder)
        minutes[(group, bench)][column] += value
        counts[(group, bench)][column] += 1

    # table, most costly first
    print("| configuration | bench | tt | slow | fast | other runs | all |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    order = sorted(minutes, key=lambda key: -sum(minutes[key].values()))
    for group, bench in order:
        row = minutes[(group, bench)]
        cells = [f"{row[corner]:.1f}" if corner in row else "" for corner in CORNERS]
        other = f"{row['other']:.1f} in {counts[(group, bench)]['other']}" if "other" in row else ""
        print(f"| {group} | {bench} | {' | '.join(cells)} | {other} | {sum(row.values()):.1f} |")
    total = sum(sum(row.values()) for row in minutes.values())
    print(f"\n{total:.1f} CPU minutes sampled in all")


if __name__ == "__main__":
    sys.exit(main())
