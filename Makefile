# SLIF build targets

COSIM := build/cosim

.PHONY: cosim cosim_smoke

cosim: $(COSIM)/encoder_cosim.vvp

# compile the encoder for d_cosim
$(COSIM)/encoder_cosim.vvp: benches/encoder_cosim.sv rtl/encoder.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -s encoder_cosim -o $@ $^

# run the encoder through ngspice
cosim_smoke: cosim
	ngspice -b benches/encoder_smoke.spice
