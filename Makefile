# SLIF build targets

COSIM := build/cosim

.PHONY: build netlists layout layout_png cosim cosim_smoke test signoff

build: netlists cosim layout

# regenerate the generated netlists and benches
netlists:
	python3 tools/gen_input_core.py
	python3 tools/gen_converter_benches.py
	python3 tools/gen_bias_benches.py

# draw the input core
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/gds/input_core.gds

build/gds/input_core.gds: layout/input_core.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/input_core.py

# picture of the input core for the documents
layout_png: layout
	$(KLAYOUT) -r layout/plot_layout.py

cosim: $(COSIM)/encoder_cosim.vvp

# compile the encoder for d_cosim
$(COSIM)/encoder_cosim.vvp: benches/encoder_cosim.sv rtl/encoder.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -s encoder_cosim -o $@ $^

# run the encoder through ngspice
cosim_smoke: cosim
	ngspice -b benches/encoder_smoke.spice

test:
	python3 -m pytest

signoff: build
	signoff run signoff/slif.toml
