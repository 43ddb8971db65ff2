# SLIF build targets

COSIM := build/cosim

.PHONY: build netlists layout layout_png merged cosim cosim_smoke test signoff flow flow_png plots

build: netlists cosim layout merged

# regenerate the generated netlists and benches
netlists:
	python3 tools/gen_input_core.py
	python3 tools/gen_interp_ring.py
	python3 tools/gen_slif8.py
	python3 tools/gen_converter_benches.py
	python3 tools/gen_block_benches.py
	python3 tools/gen_bias_benches.py
	python3 tools/unit_cells.py

# draw the input core
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/gds/input_core.gds

build/gds/input_core.gds: layout/input_core.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/input_core.py

# extract the input core and merge its parallel units, for the benches that draw no mismatch
merged: build/extracted/input_core_merged.spice

build/extracted/input_core_merged.spice: build/gds/input_core.gds spice/input_core.spice tools/merge_units.py
	signoff extract signoff/input_core.toml input_core
	python3 tools/merge_units.py build/extracted/input_core.spice $@

# picture of the input core for the documents
layout_png: layout
	$(KLAYOUT) -r layout/plot_layout.py

cosim: $(COSIM)/encoder_cosim.vvp $(COSIM)/encoder8_cosim.vvp

# compile the encoder for d_cosim
$(COSIM)/encoder_cosim.vvp: benches/encoder_cosim.sv rtl/encoder.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -s encoder_cosim -o $@ $^

# compile SLIF8's encoder for d_cosim
$(COSIM)/encoder8_cosim.vvp: benches/encoder8_cosim.sv rtl/encoder8.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -s encoder8_cosim -o $@ $^

# run the encoder through ngspice
cosim_smoke: cosim
	ngspice -b benches/encoder_smoke.spice

test:
	python3 -m pytest

signoff: build
	signoff run signoff/slif.toml

# model SNDR over folder gain and linear range under the headroom limit, with mismatch and noise,
# from the stored tt parameters
.PHONY: model_sweep model_linearity model_mismatch
model_sweep:
	python3 model/sweep.py

# model SNDR, DNL and INL over 200 seeded draws of mismatch and noise at every corner, from the
# stored parameters (not part of CI)
model_mismatch:
	python3 model/mismatch_set.py

# model DNL and INL from a 4096-sample ramp histogram, and SNDR from 10 to 100 MHz
model_linearity:
	python3 model/linearity.py

# frontend_dc and gain_offset on 100 mismatch samples at tt, drawn with another seed than CI's
# fixed set, and their spread (not part of CI; about an hour on 8 cores)
.PHONY: mismatch_long
MISMATCH_SEED ?= 1009
mismatch_long: build
	signoff sim signoff/slif.toml frontend_dc gain_offset --corner tt --samples 100 --seed $(MISMATCH_SEED) --out build/mismatch_long
	python3 tools/mismatch_long.py build/mismatch_long

# frontend_dc on CI's 20 fixed-seed mismatch samples at the slow or the fast corner, judged by the
# rows of signoff/long/slif_long.toml (not part of CI; about 60 CPU minutes each)
MISMATCH_CORNER_JOBS ?= 4
.PHONY: mismatch_slow mismatch_fast
mismatch_slow mismatch_fast: mismatch_%: build
	signoff sim signoff/long/slif_long.toml frontend_dc --corner $* -j $(MISMATCH_CORNER_JOBS) --out build/mismatch_$*
	python3 tools/mismatch_long.py build/mismatch_$* --frontend-only

# the gain stages' gain at stage 8's crossing against their cascodes' VCE at slow silicon, 2.3 V
# and 85 C (not part of CI; a few CPU minutes)
.PHONY: cascode_floor
cascode_floor: build
	signoff sim signoff/long/slif_long.toml cascode_floor --out build/cascode_floor

# the same 20 samples at slow silicon, 2.3 V and 85 C, judged by the rows of signoff/long/slif_long.toml
# (not part of CI)
.PHONY: mismatch_slow_hot
mismatch_slow_hot: build
	signoff sim signoff/long/slif_long.toml frontend_dc --corner slow --at temp=85 -j $(MISMATCH_CORNER_JOBS) --out build/mismatch_slow_hot
	python3 tools/mismatch_long.py build/mismatch_slow_hot --frontend-only

# SLIF8's matching budget: the seeded Monte Carlo of the measured block sigmas through the fold and
# the ring, which predicts the peak DNL and INL of 20-sample sets in a few seconds (doc/slif8-budget.md)
.PHONY: slif8_budget
slif8_budget:
	python3 model/slif8_montecarlo.py predict --shares

# SLIF8's long records (not part of CI), each part in a folder of its own under build/slif8_long
# the 128-sample sine and the ramp over all codes at every corner, in overlapping segments
SEGMENT_WORKERS ?= 4
.PHONY: slif8_long slif8_records slif8_points slif8_mismatch slif8_join
slif8_long: slif8_records slif8_points slif8_mismatch slif8_fast

slif8_records: netlists cosim
	SEGMENT_WORKERS=$(SEGMENT_WORKERS) signoff sim signoff/long/slif8_long.toml converter8_sine converter8_ramp -j 2 --out build/slif8_long/records

# the bias loops at slow and fast, and power-up and the stopped clock at every corner's supply
# and both temperature ends
slif8_points: netlists cosim
	signoff sim signoff/long/slif8_long.toml bias8_loop powerup8 clock8_stopped -j 3 --out build/slif8_long/points

# at tt, the gain-stage offset on 30 mismatch samples, the ladder and the DC sweep on 20
MISMATCH_JOBS ?= 4
slif8_mismatch: netlists cosim
	signoff sim signoff/long/slif8_long.toml gain8_offset ladder8_offset fold8_offset frontend8_dc_units --corner tt -j $(MISMATCH_JOBS) --out build/slif8_long/mismatch

# the 32-sample sine of 15 cycles (93.75 MHz) at tt, the speed budget's measure
.PHONY: slif8_fast
slif8_fast: netlists cosim
	signoff sim signoff/long/slif8_long.toml converter8_fast --corner tt --out build/slif8_long/fast

# the 128-sample sine run whole at tt, against the joined record of slif8_records
slif8_join: netlists cosim
	signoff sim signoff/long/slif8_long.toml converter8_sine_whole --corner tt --out build/slif8_join
	python3 tools/join_check.py build/slif8_long/records/spec/values.csv build/slif8_join/spec/values.csv

# route the encoder with the stock OpenROAD flow, and draw its layout
flow:
	python3 flow/run_flow.py

flow_png:
	python3 flow/plot_layout.py

# datasheet curves from a whole signoff run of slif.toml (RUN names it in the titles)
RUN ?= the last signoff run
plots:
	python3 tools/plot_results.py build/signoff/slif/spec "$(RUN)"
