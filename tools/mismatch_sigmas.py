#!/usr/bin/env python3
"""Write model/parameters/mismatch.json from the mismatch benches of a signoff run."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    """Every 'name = value' line of a run log."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def bench_folder(specs, bench):
    """The folder of bench in the first spec folder that holds it."""
    for spec in specs:
        if (spec / bench).is_dir():
            return spec / bench
    raise SystemExit(f"no {bench} run in {', '.join(map(str, specs))}")


def samples(specs, bench, names):
    """A samples-by-names array of the figures that every mismatch sample of bench printed."""
    folder = bench_folder(specs, bench)
    folders = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"{folder}: no mismatch samples")
    rows = []
    for folder in folders:
        values = figures(folder / "run.log")
        missing = [name for name in names if name not in values]
        if missing:
            raise SystemExit(f"{folder / 'run.log'}: no {', '.join(missing)}")
        rows.append([values[name] for name in names])
    print(f"{bench}: {len(rows)} samples")
    return np.array(rows)


def pooled_sigma(table):
    """Sigma over the samples, pooled over the positions, each about its own mean."""
    return float(np.sqrt(np.mean(np.var(table, axis=0, ddof=1))))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs (build/signoff/slif/spec), the first "
                        "that holds a bench giving its figures")
    parser.add_argument("--run", required=True, help="the runs to name in the file, e.g. 'the CI run of commit abc1234'")
    parser.add_argument("--out", default=str(ROOT / "model" / "parameters" / "mismatch.json"))
    args = parser.parse_args()
    specs = [Path(spec) for spec in args.spec]

    # offsets, each in volts where the model adds it
    stage = samples(specs, "gain_offset", ["offset_mv"])
    folder = samples(specs, "folder_offset", [f"offset_mv_{p}" for p in range(4)])
    comparator = samples(specs, "comparator_offset", [f"offset_mv_{p}" for p in range(4)])

    # ladder segments, less each sample's mean, which is the sink's current and moves the span alone
    segments = samples(specs, "ladder_offset", [f"seg_mv_{j}" for j in range(1, 17)])
    segments = segments - segments.mean(axis=1, keepdims=True)

    # input-referred noise at each corner
    noise = {}
    for corner in ["tt", "slow", "fast"]:
        log = bench_folder(specs, "frontend_noise") / corner / "run.log"
        values = figures(log)
        if "input_noise_uv" not in values:
            raise SystemExit(f"{log}: no input_noise_uv")
        noise[corner] = values["input_noise_uv"] * 1e-6

    sigmas = {
        "source": f"written by tools/mismatch_sigmas.py from {args.run}",
        "stage_offset_v": pooled_sigma(stage) * 1e-3,
        "folder_offset_v": pooled_sigma(folder) * 1e-3,
        "comparator_offset_v": pooled_sigma(comparator) * 1e-3,
        "ladder_segment_v": pooled_sigma(segments) * 1e-3,
        "input_noise_v": noise,
    }
    for name, value in sigmas.items():
        if name != "source" and name != "input_noise_v":
            print(f"{name}: {value * 1e3:.4f} mV")
    print("input_noise_v: " + ", ".join(f"{corner} {value * 1e6:.1f} uV" for corner, value in noise.items()))
    Path(args.out).write_text(json.dumps(sigmas, indent=1) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
