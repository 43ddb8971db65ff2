#!/usr/bin/env python3
"""SLIF model bench: block simulations, parameter fits and the model's figures."""

import json
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from post_frontend_dc import master_levels, read_transfer  # noqa: E402
from slif import IDEAL_LSB, enob, read_table  # noqa: E402

from model import characterise, converter_sine, decks, measure, mismatch, parameters, runner  # noqa: E402

RECORD = 4096
FIRST_READ = 12
SINE_BIN = 1987
NYQUIST_BIN = 2047
AMPLITUDE = 0.39
TRANSIENT_STOP = "13.5n"

# seeded mismatch draws at the worst corner, two model runs at a time
MISMATCH_CORNERS = ("slow",)
MISMATCH_DRAWS = 20
MISMATCH_WORKERS = 2


def spiceinit(folder):
    """One thread a run, and the kit's compiled models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, output):
    """Run one deck in a folder of its own under folder; return its table's path, or raise."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    spiceinit(run)
    deck = run / f"{name}.spice"
    deck.write_text(text)
    (run / output).unlink(missing_ok=True)
    started = time.time()
    with open(run / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / f"{name}.log").read_text()
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed or not (run / output).exists():
        reason = failed[0] if failed else f"exit status {result.returncode}"
        raise RuntimeError(f"{name}: ngspice failed ({reason}), see {run / name}.log")
    return run / output, time.time() - started


def side_by_side(jobs, workers=None):
    """Run independent jobs (name: function and arguments), each one process in its own folder,
    all at once or workers at a time; report them in the order given, and stop the bench if any
    failed."""
    with ThreadPoolExecutor(max_workers=workers or len(jobs)) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        results, failures = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except RuntimeError as error:
                failures.append(str(error))
    if failures:
        raise SystemExit("\n".join(failures))
    return results


def table(path):
    names = path.read_text().split("\n", 1)[0].split()
    return read_table(path, names)


def report(title, values):
    for key, value in values.items():
        shown = ", ".join(f"{v:.4g}" for v in value) if isinstance(value, tuple) else f"{value:.4g}"
        print(f"{title}: {key} {shown}")


def simulate_blocks(folder):
    """The four block simulations, side by side; return the path of each one's table."""
    frequency = measure.coherent_frequency(SINE_BIN, RECORD)
    results = side_by_side({
        "resistors": (simulate, folder, "resistors", decks.resistors(), "resistors.txt"),
        "timing": (simulate, folder, "timing", decks.timing(), "timing.dat"),
        "dc": (simulate, folder, "dc", decks.dc_sweep(), "dc.dat"),
        "tran": (simulate, folder, "tran", decks.transient(frequency, AMPLITUDE, TRANSIENT_STOP), "tran.dat"),
    })
    for name, (_, seconds) in results.items():
        print(f"{name}: done in {seconds:.0f} s")
    return {name: path for name, (path, _) in results.items()}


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


def fit(folder, tables, dvdd):
    """Model parameters from the block simulations' tables."""
    frequency = measure.coherent_frequency(SINE_BIN, RECORD)
    dc = table(tables["dc"])
    params, static = characterise.static(dc, resistances(tables["resistors"]))
    report("static fit", static)
    params, dynamic = characterise.dynamic(params, dc, table(tables["tran"]), frequency, AMPLITUDE)
    report("dynamic fit", dynamic)
    params, clock = characterise.clock(params, table(tables["timing"]), dvdd)
    report("clock", clock)
    parameters.save(params, folder / "model_params.json")
    print(f"wrote {folder / 'model_params.json'}")
    return params, dc


def model_run(executable, folder, name, stimulus):
    """One model run in a folder of its own under folder."""
    (folder / name).mkdir(parents=True, exist_ok=True)
    return runner.run_model(executable, folder / name, name, **stimulus)


def figures(folder, corner, params, dc, transfer):
    """Run the model on every stimulus, side by side, and print its figures."""
    executable = runner.compile_model(params, folder)
    reads = FIRST_READ + RECORD
    frequency = measure.coherent_frequency(SINE_BIN, RECORD)
    nyquist = measure.coherent_frequency(NYQUIST_BIN, RECORD)
    stimuli = {
        # 97 MHz and near Nyquist
        "sine": dict(mode="sine", frequency=frequency, amplitude=AMPLITUDE, phase=0.0, reads=reads),
        "nyquist": dict(mode="sine", frequency=nyquist, amplitude=AMPLITUDE, phase=0.0, reads=reads),
        # converter_sine's stimulus, for a code-by-code comparison with the transistors
        "converter_sine": dict(mode="sine", reads=converter_sine.FIRST + converter_sine.COUNT,
                               **converter_sine.STIMULUS),
    }
    # transition levels and comparator gains from a slow ramp
    if corner == "tt" or corner in MISMATCH_CORNERS:
        stimuli["ramp"] = dict(mode="ramp", start=-0.5, stop=0.5, reads=1024, margins=True)
    results = side_by_side({name: (model_run, executable, folder, name, stimulus)
                            for name, stimulus in stimuli.items()})

    codes, _ = results["sine"]
    sndr_db = measure.record_sndr(measure.record(codes, FIRST_READ, RECORD), SINE_BIN, AMPLITUDE)
    print(f"model: {frequency / 1e6:.3f} MHz, {RECORD} samples")
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"enob = {enob(sndr_db):.3f}")

    codes, _ = results["nyquist"]
    nyquist_db = measure.record_sndr(measure.record(codes, FIRST_READ, RECORD), NYQUIST_BIN, AMPLITUDE)
    print(f"model: {nyquist / 1e6:.3f} MHz, {RECORD} samples")
    print(f"sndr_nyquist_db = {nyquist_db:.3f}")
    print(f"enob_nyquist = {enob(nyquist_db):.3f}")

    codes, _ = results["converter_sine"]
    sampled = measure.record(codes, converter_sine.FIRST, converter_sine.COUNT)
    (folder / "model_sampled_codes.txt").write_text("\n".join(map(str, sampled)) + "\n")
    print(f"wrote {folder / 'model_sampled_codes.txt'}")
    print(f"converter_sine_sndr_db = {measure.record_sndr(sampled, 17, converter_sine.STIMULUS['amplitude']):.3f}")

    if corner in MISMATCH_CORNERS:
        _, _, margins = results["ramp"]
        mismatch_sndr(executable, folder, corner, margins)

    if corner == "tt":
        _, _, margins = results["ramp"]
        model_levels = measure.levels_from_margins(margins)

        # read frontend_dc's levels as its post script does
        path = collect(transfer)
        try:
            masters = master_levels(read_transfer(path))
        except ValueError as error:
            raise SystemExit(f"{path}: transition levels: {error}")
        worst, error = worst_transition(model_levels, masters)
        print(f"model: against frontend_dc, worst transition {worst}, {error:+.3f} LSB")

        # compare with the fitted DC sweep, for reference only
        own = master_levels(dc)
        worst, error = worst_transition(model_levels, own)
        print(f"model: against its own DC sweep, worst transition {worst}, {error:+.3f} LSB, "
              f"largest {measure.transition_error(model_levels, own):.4f} LSB")

        (folder / "levels.json").write_text(json.dumps({"model": model_levels.tolist(), "transistor": masters.tolist(),
                                                         "dc_sweep": own.tolist()}) + "\n")
        print(f"transition_error_lsb = {measure.transition_error(model_levels, masters):.4f}")


def mismatch_sndr(executable, folder, corner, margins):
    """SNDR at 97 MHz over the seeded draws of mismatch and noise; print the worst."""
    sigmas = mismatch.load_sigmas()
    gains = mismatch.comparator_gains(margins)
    frequency = measure.coherent_frequency(SINE_BIN, RECORD)
    jobs = {}
    for seed in range(1, MISMATCH_DRAWS + 1):
        name = f"draw_{seed}"
        (folder / name).mkdir(parents=True, exist_ok=True)
        path = mismatch.write_draw(mismatch.draw(sigmas, seed, corner, gains), folder / name / "draw.txt")
        jobs[name] = dict(mode="sine", frequency=frequency, amplitude=AMPLITUDE, phase=0.0,
                          reads=FIRST_READ + RECORD, draw=path)
    with ThreadPoolExecutor(max_workers=MISMATCH_WORKERS) as workers:
        futures = {name: workers.submit(model_run, executable, folder, name, stimulus)
                   for name, stimulus in jobs.items()}
        records = {}
        for name, future in futures.items():
            try:
                codes, _ = future.result()
            except RuntimeError as error:
                raise SystemExit(str(error))
            records[name] = measure.record(codes, FIRST_READ, RECORD)
    # every draw is checked before the worst is taken, so a dead record fails wherever it stands
    try:
        worst, values = measure.worst_sndr(list(records.values()), SINE_BIN, AMPLITUDE)
    except ValueError as error:
        raise SystemExit(f"model: a mismatch draw's record is no quantised sine: {error}")
    for name, value in zip(records, values):
        print(f"model: mismatch {name}, {value:.3f} dB")
    print(f"model: {len(values)} draws of mismatch and noise ({mismatch.SIGMAS.name}), "
          f"mean {np.mean(values):.3f} dB")
    print(f"sndr_mismatch_db = {worst:.3f}")


def collect(future):
    """The table of a simulation started in the background, or stop the bench."""
    try:
        path, seconds = future.result()
    except RuntimeError as error:
        raise SystemExit(str(error))
    print(f"frontend_dc: done in {seconds:.0f} s")
    return path


def worst_transition(model_levels, transistor_levels):
    """The transition (1 to 63) farthest from the transistors' level, and its error in LSB."""
    error = (np.asarray(model_levels) - np.asarray(transistor_levels)) / IDEAL_LSB
    worst = int(np.argmax(np.abs(error)))
    return worst + 1, float(error[worst])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model bench at {corner} in {folder}")

    # start frontend_dc's deck at tt
    # It starts with the block simulations and is collected only after the model's runs, so it
    # shares the cores with them. No fit reads its table. A failure elsewhere stops the bench
    # only once this run has ended.
    with ThreadPoolExecutor(max_workers=1) as background:
        transfer = None
        if corner == "tt":
            transfer = background.submit(simulate, folder, "frontend_dc", decks.frontend_dc(), "transfer.dat")
        tables = simulate_blocks(folder)
        params, dc = fit(folder, tables, dvdd)
        figures(folder, corner, params, dc, transfer)

    # own CPU time with every child
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
