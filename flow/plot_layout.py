#!/usr/bin/env python3
# Encoder layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/flow/results/ihp-sg13g2/encoder/base/6_final.gds")
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
OUTPUT = Path("doc/encoder_layout.png")
WIDTH = 480

if not GDS.is_file():
    sys.exit(f"plot_layout: no {GDS}, run flow/run_flow.py first")

# Load the routed layout
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write the picture
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(OUTPUT), WIDTH, WIDTH)
print(f"wrote {OUTPUT}")
