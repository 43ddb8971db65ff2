#!/usr/bin/env python3
"""Model SNDR and linearity over seeded draws of mismatch and noise at every corner."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slif import dnl_inl  # noqa: E402

from model import measure, mismatch, parameters, runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]
FIRST = 12
SINE_BIN = 1987
# peak differential amplitude of the sine, 0.78 V pp
AMPLITUDE = 0.39
RAMP = dict(mode="ramp", start=-0.5, stop=0.5, reads=1024, margins=True)


def draw_figures(executable, folder, corner, sigmas, gains, seed, count):
    """SNDR at 97 MHz with mismatch and noise, and DNL and INL of the mismatch alone."""
    folder.mkdir(parents=True, exist_ok=True)
    values = mismatch.draw(sigmas, seed, corner, gains)
    noisy = mismatch.write_draw(values, folder / "draw.txt")
    codes, _ = runner.run_model(executable, folder, "sine", mode="sine", reads=FIRST + count, phase=0.0,
                                frequency=measure.coherent_frequency(SINE_BIN, count), amplitude=AMPLITUDE, draw=noisy)
    sndr_db = measure.record_sndr(measure.record(codes, FIRST, count), SINE_BIN, AMPLITUDE)

    # levels without noise, as frontend_dc's DC sweep sees them
    values["noise"] = np.zeros(21)
    quiet = mismatch.write_draw(values, folder / "draw_quiet.txt")
    _, _, margins = runner.run_model(executable, folder, "ramp", draw=quiet, **RAMP)
    linearity = dnl_inl(measure.levels_from_margins(margins))
    return {"corner": corner, "draw": seed, "sndr_db": sndr_db, "inl_max_lsb": linearity.inl_max,
            "dnl_max_lsb": linearity.dnl_max}


def summary(rows, corner):
    sndr = np.array([row["sndr_db"] for row in rows])
    inl = np.array([row["inl_max_lsb"] for row in rows])
    dnl = np.array([row["dnl_max_lsb"] for row in rows])
    print(f"{corner}: {len(rows)} draws, SNDR worst {sndr.min():.3f} dB, mean {sndr.mean():.3f} dB, "
          f"sigma {sndr.std(ddof=1):.3f} dB")
    print(f"{corner}: peak INL mean {inl.mean():.3f} LSB, sigma {inl.std(ddof=1):.3f} LSB, worst {inl.max():.3f} LSB, "
          f"{np.count_nonzero(inl > 0.6)} over 0.6 LSB; peak DNL worst {dnl.max():.3f} LSB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--sigmas", default=str(mismatch.SIGMAS))
    parser.add_argument("--build", default=str(ROOT / "build" / "model" / "mismatch"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "model_mismatch.csv"))
    args = parser.parse_args()
    sigmas = mismatch.load_sigmas(args.sigmas)
    print(f"sigmas from {args.sigmas}: {sigmas.get('source', 'no source named')}")

    rows = []
    for corner in args.corners:
        # build, and take the comparator gains from a nominal ramp
        params = parameters.load(ROOT / "model" / "parameters" / f"{corner}.json")
        folder = Path(args.build) / corner
        executable = runner.compile_model(params, folder)
        _, _, margins = runner.run_model(executable, folder, "ramp", **RAMP)
        gains = mismatch.comparator_gains(margins)
        print(f"{corner}: built, fine comparator gains {gains[:16].min():.2f} to {gains[:16].max():.2f} V/V")

        # run the draws, a few at a time
        with ThreadPoolExecutor(max_workers=args.workers) as workers:
            futures = [workers.submit(draw_figures, executable, folder / f"draw_{seed}", corner, sigmas, gains, seed,
                                      args.samples) for seed in range(1, args.draws + 1)]
            corner_rows = []
            for future in futures:
                corner_rows.append(future.result())
                if len(corner_rows) % 20 == 0:
                    print(f"{corner}: {len(corner_rows)} of {args.draws} draws", flush=True)
        summary(corner_rows, corner)
        rows += corner_rows

    # table
    with open(args.table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "draw", "sndr_db", "inl_max_lsb", "dnl_max_lsb"])
        for row in rows:
            writer.writerow([row["corner"], row["draw"], f"{row['sndr_db']:.3f}", f"{row['inl_max_lsb']:.4f}",
                             f"{row['dnl_max_lsb']:.4f}"])
    print(f"wrote {args.table}")


if __name__ == "__main__":
    main()
