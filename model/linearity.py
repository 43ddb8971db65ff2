#!/usr/bin/env python3
"""Model linearity from a ramp histogram, and SNDR against input frequency."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slif import enob  # noqa: E402

from model import measure, pool, runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = [10e6, 20e6, 30e6, 40e6, 50e6, 60e6, 70e6, 80e6, 90e6, 100e6]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model" / "parameters" / "tt.json"))
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--build", default=str(ROOT / "build" / "model" / "linearity"))
    parser.add_argument("--histogram", default=str(ROOT / "doc" / "model_histogram.csv"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "model_frequency.csv"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "model_linearity.png"))
    args = parser.parse_args()
    params = pool.load_parameters(args.params)

    # ramp of 4096 samples, just past both ends of the range
    # The ends take about a code's worth of extra hits each, so every inner code is bounded.
    folder = Path(args.build) / "ramp"
    executable = runner.compile_model(params, folder)
    first = 12
    print(f"ramp: {args.samples} samples from -0.42 to +0.42 V")
    codes, _ = runner.run_model(executable, folder, "ramp", mode="ramp", start=-0.42, stop=0.42,
                                reads=first + args.samples)
    ramp = measure.record(codes, first, args.samples)
    dnl, inl = measure.histogram_linearity(ramp)
    print(f"histogram: peak DNL {np.max(np.abs(dnl)):.3f} LSB, peak INL {np.max(np.abs(inl)):.3f} LSB")
    with open(args.histogram, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "dnl_lsb", "inl_lsb"])
        for code, (d, i) in enumerate(zip(dnl, inl), start=1):
            writer.writerow([code, f"{d:.4f}", f"{i:.4f}"])
    print(f"wrote {args.histogram}")

    # SNDR from 10 to 100 MHz, each on the nearest coherent bin
    jobs = []
    for frequency in FREQUENCIES:
        signal_bin = measure.nearest_bin(frequency, args.samples)
        jobs.append({"params": params, "folder": f"{args.build}/f{frequency / 1e6:.0f}", "bin": signal_bin,
                     "count": args.samples, "first": first, "label": f"{frequency / 1e6:.0f} MHz (bin {signal_bin})"})
    results = pool.run_all(jobs, args.workers)
    with open(args.table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_mhz", "bin", "sndr_db", "enob_bits"])
        for result in results:
            writer.writerow([f"{result['frequency'] / 1e6:.4f}", result["bin"], f"{result['sndr_db']:.3f}",
                             f"{enob(result['sndr_db']):.3f}"])
    print(f"wrote {args.table}")

    # plot
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    codes_axis = np.arange(1, dnl.size + 1)
    top.bar(codes_axis, dnl, width=0.8, label="DNL")
    top.plot(codes_axis, inl, color="black", label="INL")
    top.set_xlabel("code")
    top.set_ylabel("LSB")
    top.set_title(f"Model, {args.samples}-sample ramp histogram", fontsize=9)
    top.legend(fontsize=7)
    bottom.plot([r["frequency"] / 1e6 for r in results], [r["sndr_db"] for r in results], marker="o")
    bottom.axhline(32, color="red", linewidth=0.8, label="32 dB (specification at 97 MHz)")
    bottom.set_xlabel("input frequency (MHz)")
    bottom.set_ylabel("SNDR (dB)")
    bottom.set_title(f"Model, {args.samples} samples, 0.78 V pp", fontsize=9)
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.plot)
    print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
