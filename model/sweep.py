#!/usr/bin/env python3
"""Model SNDR over folder gain and linear range."""

import argparse
import copy
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, pool  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FACTORS = [0.5, 0.63, 0.79, 1.0, 1.26, 1.59, 2.0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model" / "parameters" / "tt.json"))
    parser.add_argument("--samples", type=int, default=1024)
    parser.add_argument("--frequency", type=float, default=97e6)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--build", default=str(ROOT / "build" / "model" / "sweep"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "model_sweep.csv"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "model_sweep.png"))
    args = parser.parse_args()

    # scale every folder's gain and linear range about the fitted design point
    design = pool.load_parameters(args.params)
    signal_bin = measure.nearest_bin(args.frequency, args.samples)
    gain = float(np.mean(design["folder_gain"]))
    linear_range = float(np.mean(design["folder_range"]))
    print(f"design point: folder gain {gain:.3f}, linear range {linear_range * 1e3:.1f} mV")
    jobs = []
    for gain_factor in FACTORS:
        for range_factor in FACTORS:
            params = copy.deepcopy(design)
            params["folder_gain"] = [value * gain_factor for value in design["folder_gain"]]
            params["folder_range"] = [value * range_factor for value in design["folder_range"]]
            jobs.append({"params": params, "folder": f"{args.build}/g{gain_factor}_r{range_factor}",
                         "bin": signal_bin, "count": args.samples, "first": 12, "gain_factor": gain_factor,
                         "range_factor": range_factor,
                         "label": f"gain x{gain_factor}, range x{range_factor}"})
    print(f"{len(jobs)} runs of {args.samples} samples at bin {signal_bin} on {args.workers} workers")
    results = pool.run_all(jobs, args.workers)

    # table
    with open(args.table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["folder_gain", "folder_range_mv", "folder_limit_mv", "sndr_db"])
        for result in results:
            g = gain * result["gain_factor"]
            r = linear_range * result["range_factor"]
            writer.writerow([f"{g:.4f}", f"{r * 1e3:.2f}", f"{g * r * 1e3:.1f}", f"{result['sndr_db']:.3f}"])
    print(f"wrote {args.table}")

    plot(results, gain, linear_range, args.samples, args.plot)


def plot(results, gain, linear_range, samples, path):
    """SNDR over the grid, with the design point and its line of equal output limit."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    surface = np.array([result["sndr_db"] for result in results]).reshape(len(FACTORS), len(FACTORS))
    gains = gain * np.array(FACTORS)
    ranges = linear_range * 1e3 * np.array(FACTORS)
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    mesh = axes.pcolormesh(ranges, gains, surface, shading="nearest", cmap="viridis")
    contours = axes.contour(ranges, gains, surface, levels=[32, 33, 33.5], colors="white", linewidths=0.8)
    axes.clabel(contours, fmt="%.1f dB", fontsize=7)
    axes.plot(ranges, gain * linear_range * 1e3 / ranges, color="white", linestyle="--", linewidth=0.8,
              label="design output limit")
    axes.plot(linear_range * 1e3, gain, marker="*", color="red", markersize=12, linestyle="none",
              label="design point")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks(ranges[::2], [f"{value:.0f}" for value in ranges[::2]])
    axes.set_yticks(gains[::2], [f"{value:.2f}" for value in gains[::2]])
    axes.minorticks_off()
    axes.set_xlim(ranges[0] / 1.12, ranges[-1] * 1.12)
    axes.set_ylim(gains[0] / 1.12, gains[-1] * 1.12)
    axes.set_xlabel("folder pair linear range (mV)")
    axes.set_ylabel("folder pair gain (V/V)")
    axes.set_title(f"Model SNDR, {results[0]['frequency'] / 1e6:.1f} MHz, {samples} samples", fontsize=9)
    axes.legend(loc="lower left", fontsize=7)
    figure.colorbar(mesh, label="SNDR (dB)")
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
