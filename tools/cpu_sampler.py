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
TOOLS = ("ngspice", "vvp", "iverilog", "magic", "netgen", "klayout", "openroad", "yosys")


def parents():
    """Each running process's parent."""
    found = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                found[int(entry.name)] = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
            except (OSError, IndexError, ValueError):
                continue
    return found


def descends(pid, ancestor, parent_of):
    while pid > 1:
        if pid == ancestor:
            return True
        pid = parent_of.get(pid, 0)
    return False


def processes(ancestor):
    """(pid, tool, folder, CPU seconds) of every simulator or layout process below ancestor."""
    found = []
    parent_of = parents()
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit() or not descends(int(entry.name), ancestor, parent_of):
            continue
        try:
            name = (entry / "comm").read_text().strip()
            if not name.startswith(TOOLS):
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            seconds = (int(fields[11]) + int(fields[12])) / TICKS
            folder = os.readlink(entry / "cwd")
        except (OSError, IndexError, ValueError):
            continue
        found.append((int(entry.name), name, folder, seconds))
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
