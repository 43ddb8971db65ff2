#!/usr/bin/env python3
"""SLIF8 encoder reset test in Icarus."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from encoder_reset import run  # noqa: E402

if __name__ == "__main__":
    run("encoder8_reset", "encoder8.sv", defines=["SLIF8"])
