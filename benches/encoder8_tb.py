#!/usr/bin/env python3
"""SLIF8 encoder testbench: every code of rtl/encoder8.sv with wrong fine comparators, shifted coarse thresholds and inputs beyond full scale."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from encoder_tb import LATENCY, read_sweep, report, reset_words, run_record, sweep_cases  # noqa: E402

COMPARATORS = 32
CODES = 256

# one simulation a record; codes beyond 0 to 255 lie outside full scale, out to twice full scale
RECORDS = [
    ("sweep_wrong_comparators", dict(mode="sweep")),
    ("coarse_early", dict(mode="codes", first=0, last=255, shift=-15)),
    ("coarse_late", dict(mode="codes", first=0, last=255, shift=15)),
    ("coarse_swept", dict(mode="codes", first=0, last=255, coarse_sweep=1)),
    ("below_full_scale", dict(mode="codes", first=-128, last=-1, coarse_sweep=1)),
    ("above_full_scale", dict(mode="codes", first=256, last=383, coarse_sweep=1)),
]


def compile_bench(folder):
    """Compile the testbench and the encoder in folder."""
    sources = [ROOT / "benches" / "encoder8_tb.sv", ROOT / "model" / "slif_clock.sv", ROOT / "rtl" / "encoder8.sv"]
    executable = folder / "encoder8_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "encoder8_tb", "-o", str(executable), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return executable


def expected_cases(settings):
    """The (code, flips) cases that a record must drive."""
    if settings["mode"] == "sweep":
        return sweep_cases(COMPARATORS, CODES)
    return [(code, 0) for code in range(settings["first"], settings["last"] + 1)]


def reading(code, overrange):
    """The code that a word stands for: with OVR set, 256 above full scale and -1 below, else None."""
    if not overrange:
        return code
    return {CODES - 1: CODES, 0: -1}.get(code)


def edge_gap(code, comparator):
    """Right comparators between a wrong comparator and the nearer edge of the ring at code."""
    below = (code - 1 - comparator) % (2 * COMPARATORS)
    place = below if below < COMPARATORS else 2 * COMPARATORS - 1 - below
    return min(place, COMPARATORS - 1 - place)


def check_record(name, log, cases_expected):
    """Failures, words checked with ideal comparators, and the largest errors of one and two flipped."""
    cases, words, resets = read_sweep(log)
    held, _ = reset_words(words, resets)
    failures, count, wrong = [], 0, 0
    largest = {1: 0, 2: 0}
    if sorted(cases.values()) != sorted(cases_expected):
        failures.append(f"{name}: {len(cases)} cases driven, not every case of the record once")
    for sample, (expected, flips) in sorted(cases.items()):
        index = sample + LATENCY
        if index not in words or index in held:
            failures.append(f"{name}: code {expected}, comparators flipped {flips:08x}: no word read")
            continue
        _, code, overrange, unknown = words[index]
        if unknown != "0" or not code.isdigit() or overrange not in ("0", "1"):
            failures.append(f"{name}: word {index} reads D={code} OVR={overrange}, not a known value")
            continue
        code, overrange = int(code), int(overrange)
        value = reading(code, overrange)
        if value is None:
            failures.append(f"{name}: code {expected}, comparators flipped {flips:08x}: OVR set with D={code}")
            continue
        flipped = bin(flips).count("1")
        if flipped == 0:
            count += 1
            if value != min(max(expected, -1), CODES):
                wrong += 1
                failures.append(f"{name}: code {expected} with ideal comparators reads D={code} OVR={overrange}")
        else:
            largest[flipped] = max(largest.get(flipped, 0), abs(value - expected))

        # require a lone wrong comparator away from the edge to vanish
        # Two or more right comparators must lie between it and the edge. Nearer the edge the pattern
        # is also that of the edge one place over, so D may move by one code.
        if flipped == 1 and edge_gap(expected, flips.bit_length() - 1) >= 2 and value != expected:
            failures.append(f"{name}: code {expected}, comparator {flips.bit_length() - 1} flipped "
                            f"away from the edge: D={code} OVR={overrange}")

    errors = ""
    if any(flips for _, flips in cases_expected):
        errors = (f", largest error {largest[1]} with one comparator flipped and {largest[2]} "
                  f"with an adjacent pair (codes)")
    print(f"{name}: {count} words checked with ideal comparators, {wrong} wrong{errors}, {len(failures)} failures")
    return failures, count, largest[1], largest[2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder8_tb")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"encoder8_tb in {folder}")

    executable = compile_bench(folder)
    failures, checked, single_error, pair_error = [], 0, 0, 0
    for name, settings in RECORDS:
        log = run_record(executable, folder, name, settings)
        record_failures, count, single, pair = check_record(name, log, expected_cases(settings))
        failures += record_failures
        checked += count
        single_error = max(single_error, single)
        pair_error = max(pair_error, pair)

    report(failures, checked, single_error, pair_error)


if __name__ == "__main__":
    main()
