#!/usr/bin/env python3
"""Encoder reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("words_read", "cleared_words_read", "valid_words_read", "bits_not_cleared", "bits_unknown", "unknown_outputs")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder_reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / "encoder_reset.vvp"

    # compile and run
    print(f"encoder_reset in {folder}")
    sources = [ROOT / "benches" / "encoder_reset.sv", ROOT / "model" / "slif_clock.sv", ROOT / "rtl" / "encoder.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "encoder_reset", "-o", str(executable),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    try:
        result = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, timeout=240)
    except subprocess.TimeoutExpired:
        sys.exit("vvp ran past 240 s")
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"vvp failed:\n{result.stderr}")

    # every figure once
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.M)
        if len(found) != 1:
            sys.exit(f"encoder_reset printed no single {name} line")
        figures[name] = int(found[0])

    # check the totals
    if figures["words_read"] != figures["cleared_words_read"] + figures["valid_words_read"]:
        sys.exit("encoder_reset: the words read are not the cleared and the valid ones")
    if figures["unknown_outputs"] != figures["bits_not_cleared"] + figures["bits_unknown"]:
        sys.exit("encoder_reset: unknown_outputs is not the sum of the two counts")


if __name__ == "__main__":
    main()
