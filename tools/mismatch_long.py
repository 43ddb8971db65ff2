#!/usr/bin/env python3
"""Summarise a long mismatch run of frontend_dc and gain_offset (make mismatch_long).

Reads the sample folders that `signoff sim ... --out FOLDER` wrote, prints the mean, sigma and
worst of peak DNL and INL with the count of samples over each limit, the samples that set D or
OVR wrong beyond full scale, and the gain-stage offset sigma. A sample without its figure is
listed and makes the script exit with status 1, after the summary of the others.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "slif.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def limit(rows, name, key):
    """The bound `key` (max) of the specification's row `name`."""
    for row in rows:
        if row.get("name") == name:
            return float(row[key])
    raise SystemExit(f"{LIMITS}: no row {name}")


def figures(path):
    """Every 'name = number' line of a log; the last value wins."""
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def samples(folder, bench, log, names):
    """{sample: {name: value}} for the bench's sample folders, and the samples missing a name."""
    found, missing = {}, []
    runs = {int(run.name.rsplit("_", 1)[1]): run for run in folder.glob(f"{bench}/*_sample_*")}
    for number, run in sorted(runs.items()):
        path = run / log
        values = figures(path) if path.exists() else {}
        if all(name in values for name in names):
            found[number] = {name: values[name] for name in names}
        else:
            missing.append(number)
    return found, missing


def spread(label, values, unit):
    """One line: mean, sigma and the worst (largest) sample of a figure."""
    numbers = np.array(list(values.values()))
    worst = max(values, key=values.get)
    print(f"{label}: mean {numbers.mean():.3f} {unit}, sigma {numbers.std(ddof=1):.3f} {unit}, "
          f"worst {values[worst]:.3f} {unit} (sample {worst})")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("--frontend-only", action="store_true",
                        help="the run holds frontend_dc alone (make mismatch_fast), so gain_offset is not read")
    args = parser.parse_args()
    spec = args.folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no spec folder; run the signoff sim of make mismatch_long first")
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    dnl_max = limit(rows, "dnl_mismatch", "max")
    inl_max = limit(rows, "inl_mismatch", "max")
    offset_max = limit(rows, "gain_offset_sigma", "max")
    failed = []

    dc, missing = samples(spec, "frontend_dc", "post.log", ["dnl_max_lsb", "inl_max_lsb", "ovr_errors", "decode_errors"])
    failed += [f"frontend_dc sample {number}" for number in missing]
    if not dc and not missing:
        failed.append("frontend_dc, which has no sample folder")
    print(f"frontend_dc: {len(dc)} samples with figures, {len(missing)} without")
    if dc:
        dnl = {number: values["dnl_max_lsb"] for number, values in dc.items()}
        inl = {number: values["inl_max_lsb"] for number, values in dc.items()}
        spread("peak DNL", dnl, "LSB")
        print(f"peak DNL over {dnl_max} LSB: {sum(value > dnl_max for value in dnl.values())} samples")
        spread("peak INL", inl, "LSB")
        print(f"peak INL over {inl_max} LSB: {sum(value > inl_max for value in inl.values())} samples")
        wrong = sorted(number for number, values in dc.items() if values["ovr_errors"] > 0 or values["decode_errors"] > 0)
        print(f"D or OVR wrong beyond full scale or in the decoded codes: {len(wrong)} samples"
              + (f" ({', '.join(map(str, wrong))})" if wrong else ""))

    if args.frontend_only:
        print("gain_offset: not read, because the run holds frontend_dc alone")
        if failed:
            print("no figure: " + ", ".join(failed))
            sys.exit(1)
        return

    offsets, missing = samples(spec, "gain_offset", "run.log", ["offset_mv"])
    failed += [f"gain_offset sample {number}" for number in missing]
    if not offsets and not missing:
        failed.append("gain_offset, which has no sample folder")
    print(f"gain_offset: {len(offsets)} samples with figures, {len(missing)} without")
    if len(offsets) > 1:
        values = np.array([values["offset_mv"] for values in offsets.values()])
        print(f"gain-stage offset: sigma {values.std(ddof=1):.3f} mV (limit {offset_max} mV), "
              f"mean {values.mean():+.3f} mV, largest {np.abs(values).max():.3f} mV")

    if failed:
        print("no figure: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
