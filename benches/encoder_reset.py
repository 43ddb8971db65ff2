#!/usr/bin/env python3
"""Encoder reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("words_read", "cleared_words_read", "valid_words_read", "bits_not_cleared", "bits_unknown", "unknown_outputs")


def read_figures(name, output):
    """The figures that the test printed, each once, after a check of their totals."""
    # every figure once
    figures = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure} = (\d+)$", output, re.M)
        if len(found) != 1:
            sys.exit(f"{name} printed no single {figure} line")
        figures[figure] = int(found[0])

    # check the totals
    if figures["words_read"] != figures["cleared_words_read"] + figures["valid_words_read"]:
        sys.exit(f"{name}: the words read are not the cleared and the valid ones")
    if figures["unknown_outputs"] != figures["bits_not_cleared"] + figures["bits_unknown"]:
        sys.exit(f"{name}: unknown_outputs is not the sum of the two counts")
    return figures


def run(name, encoder, defines=()):
    """Compile and run the reset test around the encoder's RTL as name, in SIGNOFF_DIR or
    build/name, with the given macros defined."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{name}.vvp"

    # compile and run
    print(f"{name} in {folder}")
    sources = [ROOT / "benches" / "encoder_reset.sv", ROOT / "model" / "slif_clock.sv", ROOT / "rtl" / encoder]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *[f"-D{macro}" for macro in defines], "-s",
                               "encoder_reset", "-o", str(executable), *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    try:
        result = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, timeout=240)
    except subprocess.TimeoutExpired:
        sys.exit("vvp ran past 240 s")
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"vvp failed:\n{result.stderr}")
    return read_figures(name, result.stdout)


def main():
    run("encoder_reset", "encoder.sv")


if __name__ == "__main__":
    main()
