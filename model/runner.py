"""Compile and run the real-number model in Verilator."""

import subprocess
from pathlib import Path

import numpy as np

from model import parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "model/slif_model_pkg.sv",
    "model/slif_input_network.sv",
    "model/slif_gain_stage.sv",
    "model/slif_folder.sv",
    "model/slif_ring.sv",
    "model/slif_coarse.sv",
    "model/slif_comparator.sv",
    "model/slif_front.sv",
    "model/slif_model.sv",
    "model/slif_clock.sv",
    "model/slif_model_tb.sv",
    "rtl/encoder.sv",
]


def compile_model(params, folder, step_ps=None):
    """Write the parameters into folder and build the model there; return the executable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters.write_include(params, folder / "slif_model_params.svh")
    executable = (folder / "slif_model").resolve()

    # build with one make job, since many benches build at once in CI
    command = ["verilator", "--binary", "--timing", "-Wno-lint", "-Wno-style", "--build-jobs", "1",
               "-CFLAGS", "-O1", "-I" + str(folder), "--top-module", "slif_model_tb",
               "--Mdir", str(folder / "verilator"), "-o", str(executable)]
    if step_ps:
        command.append(f"-DSLIF_STEP_PS={step_ps}")
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not executable.exists():
        raise RuntimeError(f"verilator failed:\n{result.stdout}{result.stderr}")
    return executable


def run_model(executable, folder, name, **stimulus):
    """Run one stimulus; return the codes read once a period and, if asked, the margins."""
    folder = Path(folder)
    codes_path = folder / f"{name}_codes.txt"
    margins_path = folder / f"{name}_margins.txt" if stimulus.pop("margins", False) else None
    arguments = [f"+{key}={value}" for key, value in stimulus.items()]
    arguments.append(f"+codes={codes_path}")
    if margins_path:
        arguments.append(f"+margins={margins_path}")
    result = subprocess.run([str(executable), "+verilator+quiet", *arguments], capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"model failed on {name}:\n{result.stdout}{result.stderr}")
    table = np.loadtxt(codes_path, dtype=np.int64, ndmin=2)
    if margins_path:
        return table[:, 1], table[:, 2], np.loadtxt(margins_path, ndmin=2)
    return table[:, 1], table[:, 2]
