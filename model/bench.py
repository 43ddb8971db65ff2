#!/usr/bin/env python3
"""SLIF model bench: block simulations, parameter fits and the model's figures."""

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slif import circular_levels, enob, read_table  # noqa: E402

from model import characterise, converter_sine, decks, measure, parameters, runner  # noqa: E402

RECORD = 4096
FIRST_READ = 12
SINE_BIN = 1987
NYQUIST_BIN = 2047
AMPLITUDE = 0.39
TRANSIENT_STOP = "13.5n"



def spiceinit(folder):
    """One thread a run, and the kit's compiled models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, output):
    """Run one deck in folder; stop the bench if ngspice fails or writes no table."""
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    (folder / output).unlink(missing_ok=True)
    started = time.time()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed or not (folder / output).exists():
        reason = failed[0] if failed else f"exit status {result.returncode}"
        raise SystemExit(f"{name}: ngspice failed ({reason}), see {folder / name}.log")
    print(f"{name}: done in {time.time() - started:.0f} s")


def table(path):
    names = path.read_text().split("\n", 1)[0].split()
    return read_table(path, names)


def report(title, values):
    for key, value in values.items():
        shown = ", ".join(f"{v:.4g}" for v in value) if isinstance(value, tuple) else f"{value:.4g}"
        print(f"{title}: {key} {shown}")


def simulate_blocks(folder):
    """The block simulations, each in folder."""
    frequency = measure.coherent_frequency(SINE_BIN, RECORD)
    simulate(folder, "resistors", decks.resistors(), "resistors.txt")
    simulate(folder, "timing", decks.timing(), "timing.dat")
    simulate(folder, "dc", decks.dc_sweep(), "dc.dat")
    simulate(folder, "tran", decks.transient(frequency, AMPLITUDE, TRANSIENT_STOP), "tran.dat")


def resistances(path):
    """The 'name = value' lines of the resistor check."""
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            values[name.strip()] = float(value)
    if set(values) != {"load_ohm", "ring_ohm"}:
        raise SystemExit(f"{path}: no load_ohm and ring_ohm lines")
    return values


def fit(folder, dvdd):
    """Model parameters from the block simulations in folder."""
    frequency = measure.coherent_frequency(SINE_BIN, RECORD)
    dc = table(folder / "dc.dat")
    params, static = characterise.static(dc, resistances(folder / "resistors.txt"))
    report("static fit", static)
    params, dynamic = characterise.dynamic(params, dc, table(folder / "tran.dat"), frequency, AMPLITUDE)
    report("dynamic fit", dynamic)
    params, clock = characterise.clock(params, table(folder / "timing.dat"), dvdd)
    report("clock", clock)
    parameters.save(params, folder / "model_params.json")
    print(f"wrote {folder / 'model_params.json'}")
    return params, dc


def figures(folder, corner, params, dc):
    """Run the model and print its figures."""
    executable = runner.compile_model(params, folder)
    reads = FIRST_READ + RECORD

    # 97 MHz and near Nyquist
    frequency = measure.coherent_frequency(SINE_BIN, RECORD)
    codes, _ = runner.run_model(executable, folder, "sine", mode="sine", frequency=frequency,
                                amplitude=AMPLITUDE, phase=0.0, reads=reads)
    sndr_db = measure.record_sndr(measure.record(codes, FIRST_READ, RECORD), SINE_BIN)
    print(f"model: {frequency / 1e6:.3f} MHz, {RECORD} samples")
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"enob = {enob(sndr_db):.3f}")

    nyquist = measure.coherent_frequency(NYQUIST_BIN, RECORD)
    codes, _ = runner.run_model(executable, folder, "nyquist", mode="sine", frequency=nyquist,
                                amplitude=AMPLITUDE, phase=0.0, reads=reads)
    nyquist_db = measure.record_sndr(measure.record(codes, FIRST_READ, RECORD), NYQUIST_BIN)
    print(f"model: {nyquist / 1e6:.3f} MHz, {RECORD} samples")
    print(f"sndr_nyquist_db = {nyquist_db:.3f}")
    print(f"enob_nyquist = {enob(nyquist_db):.3f}")

    # converter_sine's stimulus, for a code-by-code comparison with the transistors
    codes, _ = runner.run_model(executable, folder, "converter_sine", mode="sine",
                                reads=converter_sine.FIRST + converter_sine.COUNT, **converter_sine.STIMULUS)
    sampled = measure.record(codes, converter_sine.FIRST, converter_sine.COUNT)
    (folder / "model_sampled_codes.txt").write_text("\n".join(map(str, sampled)) + "\n")
    print(f"wrote {folder / 'model_sampled_codes.txt'}")
    print(f"converter_sine_sndr_db = {measure.record_sndr(sampled, 17):.3f}")

    # transition levels against the transistors' at the masters
    if corner == "tt":
        _, _, margins = runner.run_model(executable, folder, "ramp", mode="ramp", start=-0.5, stop=0.5,
                                         reads=1024, margins=True)
        model_levels = measure.levels_from_margins(margins)
        masters = circular_levels(dc["v-sweep"], [dc[f"m{j}"] for j in range(16)])
        error = (model_levels - masters) / 0.0125
        worst = int(np.argmax(np.abs(error)))
        print(f"model: worst transition {worst + 1}, {error[worst]:+.3f} LSB")
        (folder / "levels.json").write_text(json.dumps({"model": model_levels.tolist(),
                                                         "transistor": masters.tolist()}) + "\n")
        print(f"transition_error_lsb = {measure.transition_error(model_levels, masters):.4f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    print(f"model bench at {corner} in {folder}")

    simulate_blocks(folder)
    params, dc = fit(folder, dvdd)
    figures(folder, corner, params, dc)

    # own CPU time with every child
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
