#!/usr/bin/env python3
"""SLIF8's long records in overlapping segments."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
from gen_converter_benches import AMPLITUDE, FIRST_LINE, RAMP8_SEGMENTS, SINE8_SEGMENTS  # noqa: E402
from model.bench import side_by_side, simulate  # noqa: E402
from post_converter import codes, save  # noqa: E402
from slif import enob, missing_codes, sine_sndr  # noqa: E402
from slif.segments import join  # noqa: E402

RECORDS = {"sine8": SINE8_SEGMENTS, "ramp8": RAMP8_SEGMENTS}
SINE_BIN = 17


def segment_deck(record, first):
    """The segment deck behind signoff's header and cells, advanced by first samples."""
    title, *body = (ROOT / "benches" / record.deck).read_text().splitlines()
    if body.count(FIRST_LINE) != 1:
        raise SystemExit(f"benches/{record.deck}: no single line '{FIRST_LINE}'")
    top = f".include {ROOT / 'spice' / 'slif8.spice'}"
    body = [top if line == ".include ../spice/slif8.spice" else line for line in body]
    body = [f".param first = {first}" if line == FIRST_LINE else line.replace("$ROOT", str(ROOT)) for line in body]
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *body,
        "",
    ])


def printed(log, name):
    """A value that ngspice printed as 'name = number' in a segment's log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{log}: {len(found)} lines of {name}, not one")
    return float(found[0])


def run_segment(folder, record, index):
    name = f"segment{index}"
    first = index * record.stride
    print(f"{name}: record samples {first} to {first + record.read - 1}", flush=True)
    table, seconds = simulate(folder, name, segment_deck(record, first), "codes.dat")
    print(f"{name}: done in {seconds / 60:.1f} minutes of wall time", flush=True)
    return table.parent


def main():
    record = RECORDS[sys.argv[1]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    workers = int(os.environ.get("SEGMENT_WORKERS", record.segments))
    print(f"{record.segments} segments of {record.read} samples, {workers} at a time")

    # run the segments side by side
    jobs = {index: (run_segment, folder, record, index) for index in range(record.segments)}
    runs = list(side_by_side(jobs, workers).values())

    # join the codes
    segments = [codes(record.first_read, record.read, bits=8, folder=run) for run in runs]
    samples, mismatches = join(segments, record.stride, record.overlap, record.circular)
    save(samples, folder)
    print(f"overlap_mismatches = {mismatches}")

    # figures of every segment
    logs = [run / f"{run.name}.log" for run in runs]
    print(f"vce_max_v = {max(printed(log, 'vce_max_v') for log in logs):.5f}")
    print(f"power_mw = {np.mean([printed(log, 'power_mw') for log in logs]):.3f}")

    # figures of the joined record
    if record.circular:
        try:
            result = sine_sndr(samples, SINE_BIN, AMPLITUDE, 8)
        except ValueError as error:
            raise SystemExit(f"the joined record is no quantised sine: {error}")
        print(f"sndr_db = {result:.3f}")
        print(f"enob = {enob(result):.3f}")
    else:
        print(f"missing_codes = {missing_codes(samples, code_count=256)}")
        print(f"lowest_code = {samples.min()}")
        print(f"highest_code = {samples.max()}")


if __name__ == "__main__":
    main()
