#!/usr/bin/env python3
"""Datasheet curves from the run folders of one signoff run.

usage: python3 tools/plot_results.py RUN_FOLDER LABEL

RUN_FOLDER is the spec folder of a `signoff run` (build/signoff/slif/spec) or the folder that
`signoff sim --out` names, which holds spec/. The model bench's codes are read from its sine
folder (model/CORNER/sine/sine_codes.txt) or, in runs made before its runs had folders of their
own, from model/CORNER/sine_codes.txt.
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from post_frontend_dc import master_levels, read_transfer  # noqa: E402
from slif import dnl_inl, sndr  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
SINE_BIN = 17
MODEL_BIN = 1987
MODEL_FIRST_READ = 12
MODEL_RECORD = 4096


def first_file(spec, *candidates):
    """The first of the candidate paths under spec that exists, or stop naming them all."""
    for candidate in candidates:
        if (spec / candidate).exists():
            return spec / candidate
    raise SystemExit(f"{spec}: none of {', '.join(candidates)}")


def spec_folder(folder):
    """The spec folder of a signoff run, given it or the folder that holds it."""
    if (folder / "frontend_dc").is_dir():
        return folder
    if (folder / "spec" / "frontend_dc").is_dir():
        return folder / "spec"
    raise SystemExit(f"{folder}: neither a spec folder nor a folder that holds one (no frontend_dc run)")


def spectrum_db(codes):
    """Power spectrum of a record against its largest bin, in dB."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    return 10 * np.log10(power / power.max() + 1e-20)


def linearity(spec, label):
    # transistor levels at the masters, and the model's from its own ramp
    transistor = dnl_inl(master_levels(read_transfer(first_file(spec, "frontend_dc/tt/transfer.dat"))))
    model_levels = json.loads(first_file(spec, "model/tt/levels.json").read_text())["model"]
    model = dnl_inl(np.array(model_levels))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.bar(np.arange(1, 63) - 0.2, transistor.dnl, width=0.4, label="extracted front end (frontend_dc)")
    top.bar(np.arange(1, 63) + 0.2, model.dnl, width=0.4, label="model")
    top.set_ylabel("DNL (LSB)")
    top.legend(fontsize=7, loc="lower right")
    bottom.plot(np.arange(1, 64), transistor.inl, marker=".", label="extracted front end (frontend_dc)")
    bottom.plot(np.arange(1, 64), model.inl, marker=".", label="model")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"DC transfer at the comparators, tt, {label}", fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(figure, "dnl_inl.png")


def spectra(records, signal_bin, title, bottom_db, name, **style):
    """One spectrum a corner, each labelled with its SNDR."""
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for corner, codes in records.items():
        power_db = spectrum_db(codes)
        figure_db = sndr(np.asarray(codes, dtype=float), signal_bin)
        axis.plot(np.arange(len(power_db)) * 200 / len(codes), power_db, label=f"{corner}, SNDR {figure_db:.2f} dB",
                  **style)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(bottom_db, 5)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, name)


def transistor_spectrum(spec, label):
    records = {corner: [int(line) for line in
                        first_file(spec, f"converter_sine/{corner}/sampled_codes.txt").read_text().split()]
               for corner in CORNERS}
    spectra(records, SINE_BIN, f"Output spectrum, 26.5625 MHz, 128 samples, extracted core, {label}", -70,
            "spectrum.png", marker=".", linewidth=0.8)


def model_spectrum(spec, label):
    records = {}
    for corner in CORNERS:
        path = first_file(spec, f"model/{corner}/sine/sine_codes.txt", f"model/{corner}/sine_codes.txt")
        table = np.loadtxt(path, dtype=np.int64, ndmin=2)
        records[corner] = table[MODEL_FIRST_READ:MODEL_FIRST_READ + MODEL_RECORD, 1]
        if len(records[corner]) != MODEL_RECORD:
            raise SystemExit(f"{corner}: the model's record holds {len(records[corner])} codes, not {MODEL_RECORD}")
    spectra(records, MODEL_BIN, f"Model output spectrum, 97.02 MHz, 4096 samples, {label}", -90,
            "model_spectrum.png", linewidth=0.6)


def save(figure, name):
    figure.tight_layout()
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, label = spec_folder(Path(sys.argv[1])), sys.argv[2]
    linearity(spec, label)
    transistor_spectrum(spec, label)
    model_spectrum(spec, label)
