#!/usr/bin/env python3
"""Encoder reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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
    result = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"vvp failed:\n{result.stderr}")

    # every figure once
    for name in ("words_read", "unknown_outputs"):
        if len(re.findall(rf"^{name} = \d+$", result.stdout, re.M)) != 1:
            sys.exit(f"encoder_reset printed no single {name} line")


if __name__ == "__main__":
    main()
