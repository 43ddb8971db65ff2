#!/usr/bin/env python3
"""Plot DNL and INL (dnl RUN LABEL) or the output spectrum (spectrum RUN LABEL) of a run folder into doc/."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from post_frontend_dc import FINE, levels_from  # noqa: E402
from slif import dnl_inl, read_table  # noqa: E402


def linearity(run, label):
    table = read_table(run / "transfer.dat", ["v-sweep", *FINE])
    result = dnl_inl(levels_from(table))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.bar(np.arange(1, 63), result.dnl, width=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(1, 64), result.inl, marker=".")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Front-end DC transfer, {label}")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    path = ROOT / "doc" / "dnl_inl.png"
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")


def spectrum(run, label):
    codes = np.array([int(line) for line in (run / "sampled_codes.txt").read_text().split()])
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(np.arange(len(power_db)) * 200 / len(codes), power_db, marker=".")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-80, 5)
    axis.set_title(f"Output spectrum, 26.5625 MHz input, {label}")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    path = ROOT / "doc" / "spectrum.png"
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")


if __name__ == "__main__":
    kind, run, label = sys.argv[1], Path(sys.argv[2]), sys.argv[3]
    {"dnl": linearity, "spectrum": spectrum}[kind](run, label)
