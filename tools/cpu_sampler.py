#!/usr/bin/env python3
"""CPU time of every simulator run, sampled from /proc."""

import argparse
import csv
import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
TOOLS = ("ngspice", "vvp", "iverilog", "verilator", "cc1plus", "slif_model", "magic", "netgen", "klayout", "openroad", "yosys")


def processes(ancestor):
    """(pid, tool, folder, CPU seconds) of every simulator or layout process below ancestor."""
    table = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name = (entry / "comm").read_text().strip()
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            table[int(entry.name)] = (name, int(fields[1]), (int(fields[11]) + int(fields[12])) / TICKS)
        except (OSError, IndexError, ValueError):
            continue

    # keep the tools below ancestor
    found = []
    for pid, (name, parent, seconds) in table.items():
        if not name.startswith(TOOLS):
            continue
        above = parent
        while above > 1 and above != ancestor:
            above = table.get(above, ("", 0, 0))[1]
        if above != ancestor:
            continue
        try:
            found.append((pid, name, os.readlink(f"/proc/{pid}/cwd"), seconds))
        except OSError:
            continue
    return found


def sample(output, interval, ancestor):
    """Keep each process's last reading until told to stop, then write one row a process."""
    last = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    while not stopping:
        for pid, name, folder, seconds in processes(ancestor):
            last[pid] = (name, folder, seconds)
        time.sleep(interval)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "tool", "folder", "cpu_s"])
        for pid, (name, folder, seconds) in sorted(last.items()):
            writer.writerow([pid, name, folder, f"{seconds:.1f}"])


def report(path, root):
    """CPU minutes by run folder, largest first, and in all."""
    folders = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            folder = row["folder"].removeprefix(str(root)).lstrip("/") or "."
            folders[folder] = folders.get(folder, 0.0) + float(row["cpu_s"])
    if not folders:
        sys.exit(f"{path}: no process was sampled")
    for folder, seconds in sorted(folders.items(), key=lambda item: -item[1]):
        print(f"{seconds / 60:8.1f} CPU min  {folder}")
    print(f"{sum(folders.values()) / 60:8.1f} CPU min sampled in all")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["sample", "report"])
    parser.add_argument("path")
    parser.add_argument("--interval", type=float, default=3.0)
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--ancestor", type=int, default=os.getppid(),
                        help="sample only processes below this one (default: the caller)")
    arguments = parser.parse_args()
    if arguments.mode == "sample":
        sample(arguments.path, arguments.interval, arguments.ancestor)
    else:
        report(arguments.path, Path(arguments.root).resolve())


if __name__ == "__main__":
    main()
