#!/usr/bin/env python3
"""Model SNDR over folder gain and linear range, under the output limit that the headroom allows."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, mismatch, pool, runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FACTORS = [0.25, 0.35, 0.5, 0.71, 1.0, 1.41, 2.0]
FIRST = 12
# peak differential amplitude of the sine, 0.78 V pp
AMPLITUDE = 0.39
RAMP = dict(mode="ramp", start=-0.5, stop=0.5, reads=1024, margins=True)

# headroom of the folder outputs
# The conducting pair's collector falls to AVDD - 3 Y at an output limit Y (2.5 tails at rest
# and half a tail of swing a side), and its base stands at most AVDD - 0.25 V, the top of the
# gain stage's swing under its common-mode drop. A collector 0.4 V below its base is taken as
# the edge of saturation, which gives Y at most (0.25 + 0.4) / 3.
HEADROOM_LIMIT = (0.25 + 0.4) / 3


def point(executable, folder, sigmas, corner, gain_scale, range_scale, pole_scale, seeds, count):
    """SNDR at one point of the plane over the seeded draws, with the comparator noise sized
    at that point's own gains."""
    folder.mkdir(parents=True, exist_ok=True)
    scales = dict(folder_gain_scale=gain_scale, folder_range_scale=range_scale, folder_pole_scale=pole_scale)
    _, _, margins = runner.run_model(executable, folder, "ramp", **RAMP, **scales)
    gains = mismatch.comparator_gains(margins)
    signal_bin = measure.nearest_bin(97e6, count)
    values = []
    for seed in seeds:
        path = mismatch.write_draw(mismatch.draw(sigmas, seed, corner, gains), folder / f"draw_{seed}.txt")
        codes, _ = runner.run_model(executable, folder, f"sine_{seed}", mode="sine", phase=0.0, amplitude=AMPLITUDE,
                                    frequency=measure.coherent_frequency(signal_bin, count), reads=FIRST + count,
                                    draw=path, **scales)
        values.append(measure.record_sndr(measure.record(codes, FIRST, count), signal_bin, AMPLITUDE))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model" / "parameters" / "tt.json"))
    parser.add_argument("--corner", default="tt", help="the corner whose input noise the draws take")
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--draws", type=int, default=4)
    parser.add_argument("--sigmas", default=str(mismatch.SIGMAS))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--build", default=str(ROOT / "build" / "model" / "sweep"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "model_sweep.csv"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "model_sweep.png"))
    args = parser.parse_args()

    # build once, and scale every folder about the fitted design point at run time
    design = pool.load_parameters(args.params)
    sigmas = mismatch.load_sigmas(args.sigmas)
    gain = float(np.mean(design["folder_gain"]))
    linear_range = float(np.mean(design["folder_range"]))
    pole_hz = float(np.mean(design["folder_pole_hz"]))
    executable = runner.compile_model(design, Path(args.build))
    print(f"design point: folder gain {gain:.3f}, linear range {linear_range * 1e3:.1f} mV, "
          f"output limit {gain * linear_range * 1e3:.1f} mV, pole {pole_hz / 1e9:.3f} GHz; "
          f"headroom limit {HEADROOM_LIMIT * 1e3:.1f} mV")

    # every point, its range cut where gain times range passes the headroom limit
    # The load sets the gain, so the pole moves inversely with it.
    seeds = list(range(1, args.draws + 1))
    jobs = []
    for gain_factor in FACTORS:
        for range_factor in FACTORS:
            used = min(linear_range * range_factor, HEADROOM_LIMIT / (gain * gain_factor))
            jobs.append({"gain_factor": gain_factor, "range_factor": range_factor, "gain": gain * gain_factor,
                         "range": linear_range * range_factor, "range_used": used,
                         "pole_hz": pole_hz / gain_factor,
                         "folder": Path(args.build) / f"g{gain_factor}_r{range_factor}"})
    print(f"{len(jobs)} points, {args.draws} draws of {args.samples} samples each, on {args.workers} workers")
    with ThreadPoolExecutor(max_workers=args.workers) as workers:
        futures = [workers.submit(point, executable, job["folder"], sigmas, args.corner, job["gain_factor"],
                                  job["range_used"] / linear_range, 1.0 / job["gain_factor"], seeds, args.samples)
                   for job in jobs]
        for index, (job, future) in enumerate(zip(jobs, futures), start=1):
            job["sndr"] = future.result()
            print(f"point {index} of {len(jobs)}: gain {job['gain']:.3f}, range {job['range'] * 1e3:.1f} mV "
                  f"(used {job['range_used'] * 1e3:.1f}), mean {np.mean(job['sndr']):.2f} dB", flush=True)

    # table
    with open(args.table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["folder_gain", "folder_range_mv", "folder_range_used_mv", "folder_limit_mv",
                         "folder_pole_ghz", "sndr_mean_db", "sndr_worst_db"])
        for job in jobs:
            writer.writerow([f"{job['gain']:.4f}", f"{job['range'] * 1e3:.2f}", f"{job['range_used'] * 1e3:.2f}",
                             f"{job['gain'] * job['range_used'] * 1e3:.1f}", f"{job['pole_hz'] / 1e9:.3f}",
                             f"{np.mean(job['sndr']):.3f}", f"{np.min(job['sndr']):.3f}"])
    print(f"wrote {args.table}")
    plot(jobs, gain, linear_range, args, args.plot)


def plot(jobs, gain, linear_range, args, path):
    """Mean SNDR over the plane, the headroom limit, the design's output limit and its point."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    surface = np.array([np.mean(job["sndr"]) for job in jobs]).reshape(len(FACTORS), len(FACTORS))
    gains = gain * np.array(FACTORS)
    ranges = linear_range * 1e3 * np.array(FACTORS)
    line = np.geomspace(ranges[0] / 1.12, ranges[-1] * 1.12, 50)
    figure, axes = plt.subplots(figsize=(5.4, 4.2), dpi=100)
    mesh = axes.pcolormesh(ranges, gains, surface, shading="nearest", cmap="viridis")
    contours = axes.contour(ranges, gains, surface, levels=[32, 33, 34], colors="white", linewidths=0.8)
    axes.clabel(contours, fmt="%.0f dB", fontsize=7)
    # beyond the headroom limit the range is cut, so the surface is flat there
    axes.fill_between(line, HEADROOM_LIMIT * 1e3 / line, gains[-1] * 1.2, facecolor="none", edgecolor="orange",
                      hatch="///", linewidth=0.0, alpha=0.6)
    axes.plot(line, HEADROOM_LIMIT * 1e3 / line, color="orange", linewidth=1.2,
              label="headroom limit (range cut above)")
    axes.plot(line, gain * linear_range * 1e3 / line, color="white", linestyle="--", linewidth=0.8,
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
    axes.set_title(f"Model SNDR, 97 MHz, mean of {args.draws} mismatch draws ({args.corner})", fontsize=9)
    axes.legend(loc="lower left", fontsize=7)
    figure.colorbar(mesh, label="SNDR (dB)")
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
