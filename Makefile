# SLIF build targets

COSIM := build/cosim

.PHONY: build netlists cosim cosim_smoke test signoff

build: netlists cosim

# regenerate the generated netlists and benches
netlists:
	python3 tools/gen_input_core.py
	python3 tools/gen_converter_benches.py
	python3 tools/gen_bias_benches.py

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
