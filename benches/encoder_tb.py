#!/usr/bin/env python3
"""Encoder testbench: records through the model into rtl/encoder.sv, and a direct sweep of wrong comparators."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from slif.linearity import crossings  # noqa: E402

from model import measure, parameters, runner  # noqa: E402

LSB = 0.0125
GUARD_LSB = 0.05
LATENCY = 2
PERIOD_NS = 5.0
SHOWN_FAILURES = 20

# one simulation a record; reset_at asserts RST_N again in the middle of the record
RECORDS = [
    ("ramp", dict(mode="ramp", start=-0.45, stop=0.45, reads=720)),
    ("ramp_single_bubbles", dict(mode="ramp", start=-0.45, stop=0.45, reads=720, bubbles="single")),
    ("ramp_double_bubbles", dict(mode="ramp", start=-0.45, stop=0.45, reads=720, bubbles="double")),
    ("ramp_near_bubbles", dict(mode="ramp", start=-0.45, stop=0.45, reads=720, bubbles="near")),
    ("sine_coarse_early", dict(mode="sine", frequency=1.03e6, amplitude=0.39, reads=400, coarse_override=1,
                               c24_shift=-7.9, c40_shift=-7.9, window_shift=-7.9)),
    ("sine_coarse_late", dict(mode="sine", frequency=1.03e6, amplitude=0.39, reads=400, coarse_override=1,
                              c24_shift=7.9, c40_shift=7.9, window_shift=7.9)),
    ("sine_swept_coarse_bubbles_reset", dict(mode="sine", frequency=1.03e6, amplitude=0.39, reads=400,
                                             coarse_override=1, coarse_sweep=1, bubbles="single",
                                             reset_at=170, reset_cycles=6)),
    ("sine_beyond_full_scale", dict(mode="sine", frequency=0.71e6, amplitude=0.8, reads=400)),
    ("ramp_beyond_full_scale", dict(mode="ramp", start=-0.9, stop=0.9, reads=480, bubbles="double")),
]
BUBBLE_RECORDS = {"single", "double"}

# the sweep drives the encoder directly, 2,112 cases from sample 8 on
SWEEP = ("sweep_wrong_comparators", dict(mode="sweep", reads=2124))


def compile_bench(folder, params):
    """Compile the model's front end, the testbench and the encoder in folder."""
    parameters.write_include(params, folder / "slif_model_params.svh")
    sources = [ROOT / source for source in runner.SOURCES
               if Path(source).name not in ("slif_model.sv", "slif_model_tb.sv")]
    sources.append(ROOT / "benches" / "encoder_tb.sv")
    executable = folder / "encoder_tb.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-s", "encoder_tb", "-o", str(executable), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return executable


def model_thresholds(folder, params):
    """The model's 63 transition levels and its CLO and CHI thresholds, from a slow ramp."""
    executable = runner.compile_model(params, folder / "levels")
    _, _, margins = runner.run_model(executable, folder / "levels", "ramp", mode="ramp", start=-0.45, stop=0.45,
                                     reads=1200, margins=True)
    margins = margins[20:]
    levels = measure.levels_from_margins(margins)
    order = np.argsort(margins[:, 0])
    clo = crossings(margins[order, 0], margins[order, 1 + 19])
    chi = crossings(margins[order, 0], margins[order, 1 + 20])
    if len(clo) != 1 or len(chi) != 1 or not np.all(np.diff(levels) > 0):
        raise SystemExit("the model's thresholds are not one ordered set")
    return levels, float(clo[0]), float(chi[0])


def read_log(path):
    """Samples, words, reset events and the wrap count of one record's log."""
    samples, words, resets, wrap = {}, {}, [(0.0, 0)], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "S" and len(fields) == 6:
                samples[int(fields[1])] = (float(fields[2]), int(fields[3]), int(fields[4], 16))
            elif fields[0] == "W" and len(fields) == 7:
                words[int(fields[1])] = (float(fields[2]), fields[3], fields[4], fields[5])
            elif fields[0] == "R" and len(fields) == 3:
                resets.append((float(fields[1]), int(fields[2])))
            elif fields[0] == "B" and len(fields) == 2:
                wrap = int(fields[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise SystemExit(f"{path}:{number}: unreadable line {line!r}") from None
    if wrap is None or not samples or not words:
        raise SystemExit(f"{path}: the log is incomplete")
    return samples, words, resets, wrap


def accepted_codes(value, kind, levels):
    """Every code that a word of this input may read."""
    low = int(np.searchsorted(levels, value - GUARD_LSB * LSB))
    high = int(np.searchsorted(levels, value + GUARD_LSB * LSB))
    codes = set(range(low, high + 1))
    if kind == 2:
        codes |= {code - 1 for code in codes}
    elif kind == 3:
        codes |= {code + 1 for code in codes}
    return {min(max(code, 0), 63) for code in codes}


def accepted_overrange(value, clo, chi):
    guard = GUARD_LSB * LSB
    states = set()
    for shifted in (value - guard, value + guard):
        states.add(int(shifted < clo or shifted > chi))
    return states


def reset_words(words, resets):
    """Word indices that must read 0 during and after each reset, and those that are checked."""
    edges = sorted((time - PERIOD_NS / 2.0, index) for index, (time, *_rest) in words.items())
    held, checked = set(), set()
    state, asserted = 0, 0.0
    windows = []
    for time, value in resets:
        if value == 0:
            asserted = time
        else:
            after = [index for edge, index in edges if edge > time]
            release_edge = after[1] if len(after) > 1 else None
            windows.append((asserted, release_edge))
        state = value
    for index, (time, *_rest) in words.items():
        for asserted, release_edge in windows:
            if time > asserted and (release_edge is None or index < release_edge + LATENCY):
                held.add(index)
    for index in words:
        if index not in held:
            checked.add(index)
    if state != 1:
        raise SystemExit("a record ends with RST_N asserted")
    return held, checked


def check_record(name, log, levels, clo, chi, uses_bubbles):
    samples, words, resets, wrap = read_log(log)
    held, checked = reset_words(words, resets)
    failures, count = [], 0
    for index in sorted(words):
        time, code, overrange, unknown = words[index]
        if unknown != "0" or not code.isdigit() or overrange not in ("0", "1"):
            failures.append(f"{name}: word {index} reads D={code} OVR={overrange}, not a known value")
            continue
        code, overrange = int(code), int(overrange)
        if index in held:
            if code != 0 or overrange != 0:
                failures.append(f"{name}: word {index} reads D={code} OVR={overrange} in reset, not 0 and 0")
            continue
        sample = index - LATENCY
        if sample not in samples:
            failures.append(f"{name}: word {index} has no sample {sample}")
            continue
        value, kind, flips = samples[sample]
        codes = accepted_codes(value, kind, levels)
        states = accepted_overrange(value, clo, chi)
        count += 1
        if code not in codes or overrange not in states:
            failures.append(f"{name}: sample {sample} at {value * 1e3:+.3f} mV, comparators flipped {flips:04x}: "
                            f"D={code} OVR={overrange}, expected D in {sorted(codes)} and OVR in {sorted(states)}")
    if uses_bubbles and wrap == 0:
        failures.append(f"{name}: no bubble landed on comparator 0 or 15, so the wrap was not exercised")
    held_count = len(held)
    print(f"{name}: {count} words checked, {held_count} in reset, {wrap} bubbles across the wrap, "
          f"{len(failures)} failures")
    return failures, count


def sweep_cases(comparators=16, codes=64):
    """Every code with no, one and two adjacent fine comparators flipped, two around the wrap included."""
    patterns = [0] + [1 << j for j in range(comparators)]
    patterns += [(1 << j) | (1 << (j + 1) % comparators) for j in range(comparators)]
    return sorted((code, flips) for flips in patterns for code in range(codes))


def read_sweep(path):
    """Cases, words and reset events of the sweep's log."""
    cases, words, resets = {}, {}, [(0.0, 0)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "C" and len(fields) == 4:
                cases[int(fields[1])] = (int(fields[2]), int(fields[3], 16))
            elif fields[0] == "W" and len(fields) == 7:
                words[int(fields[1])] = (float(fields[2]), fields[3], fields[4], fields[5])
            elif fields[0] == "R" and len(fields) == 3:
                resets.append((float(fields[1]), int(fields[2])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise SystemExit(f"{path}:{number}: unreadable line {line!r}") from None
    if not cases or not words:
        raise SystemExit(f"{path}: the log is incomplete")
    return cases, words, resets


def check_sweep(name, log):
    """Failures, words checked with ideal comparators, and the largest errors of one and two flipped."""
    cases, words, resets = read_sweep(log)
    held, _ = reset_words(words, resets)
    failures, count, wrong = [], 0, 0
    largest = {1: 0, 2: 0}
    if sorted(cases.values()) != sweep_cases():
        failures.append(f"{name}: {len(cases)} cases driven, not every code once with each pattern of flips")
    for sample, (expected, flips) in sorted(cases.items()):
        index = sample + LATENCY
        if index not in words or index in held:
            failures.append(f"{name}: code {expected}, comparators flipped {flips:04x}: no word read")
            continue
        _, code, overrange, unknown = words[index]
        if unknown != "0" or not code.isdigit() or overrange not in ("0", "1"):
            failures.append(f"{name}: word {index} reads D={code} OVR={overrange}, not a known value")
            continue
        code, flipped = int(code), bin(flips).count("1")
        if overrange != "0":
            failures.append(f"{name}: code {expected}, comparators flipped {flips:04x}: OVR set inside full scale")
        if flipped == 0:
            count += 1
            if code != expected:
                wrong += 1
                failures.append(f"{name}: code {expected} with ideal comparators reads D={code}")
        else:
            largest[flipped] = max(largest[flipped], abs(code - expected))
    print(f"{name}: {count} words checked with ideal comparators, {wrong} wrong, largest error {largest[1]} "
          f"with one comparator flipped and {largest[2]} with an adjacent pair (codes), {len(failures)} failures")
    return failures, count, largest[1], largest[2]


def run_record(executable, folder, name, settings):
    """Simulate one record and return its log."""
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    arguments = [f"+{key}={value}" for key, value in settings.items()] + [f"+log={log}"]
    result = subprocess.run(["vvp", "-n", str(executable), *arguments], capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise SystemExit(f"vvp failed on {name}:\n{result.stdout}{result.stderr}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder_tb")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = parameters.nominal()
    print(f"encoder_tb in {folder}, the model's nominal parameter set")

    levels, clo, chi = model_thresholds(folder, params)
    worst = np.max(np.abs(levels - (np.arange(1, 64) - 32) * LSB)) / LSB
    print(f"model levels: within {worst:.3f} LSB of ideal, CLO at {clo * 1e3:.2f} mV, CHI at {chi * 1e3:.2f} mV")

    executable = compile_bench(folder, params)
    failures, checked = [], 0
    for name, settings in RECORDS:
        log = run_record(executable, folder, name, settings)
        record_failures, count = check_record(name, log, levels, clo, chi,
                                              settings.get("bubbles") in BUBBLE_RECORDS)
        failures += record_failures
        checked += count

    # drive every code with wrong comparators
    log = run_record(executable, folder, *SWEEP)
    sweep_failures, count, single_error, pair_error = check_sweep(SWEEP[0], log)
    failures += sweep_failures
    checked += count

    report(failures, checked, single_error, pair_error)


def report(failures, checked, single_error, pair_error):
    """The first failures, then the bench's figures and its CPU time with every child."""
    for line in failures[:SHOWN_FAILURES]:
        print(f"FAIL {line}")
    if len(failures) > SHOWN_FAILURES:
        print(f"... and {len(failures) - SHOWN_FAILURES} more")
    print(f"words_checked = {checked}")
    print(f"failures = {len(failures)}")
    print(f"largest_single_error = {single_error}")
    print(f"largest_pair_error = {pair_error}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    main()
