# SLIF

SLIF is a 6-bit, 200 MS/s folding and interpolating ADC hard macro for the IF sampling path of a radio receiver on IHP SG13G2. Its front end follows the 1997 bipolar folding converter of Compiet ("Design of a low power 100MHz, 8-bit, bipolar, folding Analog-to-Digital Converter", chapters 6 to 8) on npn13G2 devices. The full scale is 0.8 V peak-to-peak differential, so one LSB is 12.5 mV, and the output is offset binary. There is no track-and-hold: the 21 master-slave npn comparators sample the preprocessed signals on the rising edge of the clock.

```
VINP/VINN --> input_core: 17-tap rppd ladder (2 mA), 16 quad gain stages G0..G15, 48 npn a transistor
          --> 4 folders FA..FD (4 degenerated pairs of 8 units a side and a dummy each, 1.6k loads)
          --> interp_ring: 32 rppd segments of 800 ohm, delay-equalising series resistors
          --> 16 fine comparators ---------------------------------------------+
VINP/VINN --> coarse: quads at -100, +100, -300, +300, -400, +400 mV, delayed to the fine path --> C24, C40, W, CLO, CHI --> 5 comparators --+--> encoder (SystemVerilog) --> D[5:0], OVR
CLKP/CLKN --> clock_buffer --> comparator clock, DCLK for the encoder
IREF, REFT --> bias (VBH, VBL, VCAS), ladder
```

## Results

Every figure below is from the whole `.ci/run` of commit ad08584 on a clean clone, each bench once a corner and the mismatch samples at tt, and the runs of commits ac92d06 and 9599154 (Run time) gave every one of them again. The netlist column says what the figure was simulated on. "Extracted core" means the drawn input core's extraction (`signoff extract`, Magic, wiring capacitance only) with self-heating on, and the other cells as schematics with estimated wire loads. "Schematic" means schematics alone, and "model" the real-number model, fitted at each corner to block simulations of the same netlists (doc/model.md). Note that signoff's own table.md and values.csv label every figure of this configuration "schematic", including those of the benches that simulate the extraction, so the netlist column here and the Testbenches table say which netlist each bench really simulates. Every limit is the specification's, and rows marked "design target" or "own row" are the project's own. The datasheet (doc/datasheet.md) holds the same table with the ports, timing, power-up rules and curves.

| figure | netlist | limit | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| ENOB, 26.5625 MHz, 128 samples (converter_sine) | extracted core | 5.3 at tt, 5.0 at every corner | 6.02 | 5.70 | 5.62 |
| SNDR (converter_sine) | extracted core | | 38.01 dB | 36.07 dB | 35.57 dB |
| power, AVDD, DVDD, REFT and IREF (converter_sine) | extracted core | 60 mW at tt, 35 mW (stretch) | 48.8 mW, stretch missed | 40.8 mW | 58.2 mW |
| total power, converter and routed encoder | extracted core and routed encoder | 60 mW at tt | 51.15 mW | | |
| highest npn VCE (converter_sine) | extracted core | 1.5 V | 1.25 V | 1.27 V | 1.46 V |
| missing codes, 0.5 LSB ramp (converter_ramp) | extracted core | 0 | 0 | 0 | 0 |
| highest npn VCE (converter_ramp) | extracted core | 1.5 V | 1.20 V | 1.26 V | 1.44 V |
| SNDR, 97.02 MHz, 4096 samples (model) | model | 32 dB at every corner | 34.20 dB | 33.18 dB | 35.73 dB |
| SNDR, 97.02 MHz, worst of 20 seeded draws of mismatch and noise (model) | model | 32 dB at slow (design target) | | 32.58 dB | |
| ENOB, 99.95 MHz, 4096 samples (model) | model | 5.6 (stretch) | 5.36, missed | 5.18, missed | 5.62 |
| model transition levels against the levels at the masters of frontend_dc's deck (model) | model against extracted core | 0.2 LSB at tt | 0.062 LSB | | |
| peak DNL, levels at the comparators (frontend_dc) | extracted core | 0.5 LSB | 0.12 LSB | 0.20 LSB | 0.34 LSB |
| peak INL, endpoint (frontend_dc) | extracted core | 0.6 LSB | 0.20 LSB | 0.33 LSB | 0.48 LSB |
| peak DNL over 20 mismatch samples (frontend_dc) | extracted core | 0.5 LSB | 0.41 LSB (sample 5) | | |
| peak INL over 20 mismatch samples (frontend_dc) | extracted core | 0.6 LSB | 0.56 LSB (sample 15), 0.27 to 0.49 in the other 19 | | |
| D and OVR wrong at eight points beyond full scale (frontend_dc) | extracted core | 0 | 0, and 0 in each of 20 samples | 0 | 0 |
| gain-stage offset sigma, 30 mismatch samples (gain_offset) | extracted core | 1.0 mV | 0.82 mV | | |
| folder offset sigma at the stage outputs, second crossing, 20 samples (folder_offset) | schematic | none (own row) | 1.36 mV | | |
| comparator offset sigma at the tracking master, 20 samples (comparator_offset) | schematic | none (own row) | 2.03 mV | | |
| ladder middle-tap error sigma, 20 samples (ladder_offset) | schematic | none (own row) | 0.153 mV | | |
| bias loop phase margin, least of VBH and VBL (bias_loop) | extracted core | 45 deg | 76.8 deg | 79.5 deg | 73.8 deg |
| highest npn VCE at power-up and power-down (powerup) | extracted core | 1.5 V | 1.37 V | 1.46 V | 1.44 V |
| highest npn VCE with the clock stopped or parked (clock_stopped) | extracted core | 1.5 V (own row) | 1.25 V | 1.31 V | 1.44 V |
| highest npn VCE with the clock stopped or parked, -20 and 85 C (clock_stopped) | extracted core | 1.5 V (own row) | 1.31 V | 1.31 V | 1.44 V |
| VBH with the clock stopped or parked, at the corner and at -20 and 85 C (clock_stopped) | extracted core | 3.5 mV (own row) | 0 mV | 0.001 mV | 0 mV |
| comparator wrong decisions at +/-15 mV (comparator) | schematic | 0 | 0 | 0 | 0 |
| comparator delay after the sampling edge (comparator) | schematic | 1.0 ns | 0.67 ns | 0.76 ns | 0.61 ns |
| highest npn VCE of the comparator (comparator) | schematic | 1.5 V | 1.20 V | 1.28 V | 1.34 V |
| highest npn VCE of the clock buffer, -20 and 85 C (clock_buffer) | schematic | 1.5 V (own row) | 1.28 V | 1.29 V | 1.41 V |
| highest npn VCE of the front end at DC, -20 and 85 C (stage_headroom) | extracted core | 1.5 V (own row) | 1.16 V | 0.96 V | 1.36 V |
| least gain-stage input VCE at the corner (stage_headroom) | extracted core | 0.4 V (design target) | 0.51 V | 0.342 V, missed | 0.68 V |
| least gain-stage input VCE, -20 and 85 C (stage_headroom) | extracted core | 0.4 V (design target) | 0.50 V | 0.313 V (85 C), missed | 0.68 V |
| ring delay spread at 4 x 97 MHz (ring_delay) | schematic | 10 ps (design target) | 2.4 ps | 3.9 ps | 1.4 ps |
| folding signal linearity over 37.5 mV (folder_knee) | extracted core | 2 % (design target) | 5.83 %, missed | 9.45 %, missed | 4.01 %, missed |
| folding signal knee (folder_knee) | extracted core | 50 mV (design target) | 62.9 mV, missed | 61.0 mV, missed | 65.2 mV, missed |
| dynamic ladder tap error, 97 MHz full scale (ladder_dynamic) | extracted core | 0.15 LSB (design target) | 0.28 LSB, missed | 0.32 LSB, missed | 0.24 LSB, missed |
| front-end bandwidth (frontend_ac) | extracted core | 1.2 GHz (design target) | 0.34 GHz, missed | 0.30 GHz, missed | 0.38 GHz, missed |
| coarse lead over the fine path (frontend_ac) | extracted core | 200 ps (design target) | 23 ps | 12 ps | 50 ps |
| encoder words wrong, 4,951 checked (encoder_tb) | RTL behind the model's nominal front end | 0 | 0 | | |
| largest code error, one wrong fine comparator at any code (encoder_tb) | RTL | 1 code (own row) | 1 | | |
| largest code error, two adjacent wrong fine comparators at any code (encoder_tb) | RTL | 3 codes (own row) | 3 | | |
| D or OVR not cleared in reset, or unknown after the first valid word (encoder_reset) | RTL in Icarus | 0 | 0 | | |
| routing violations (encoder_flow) | routed encoder | 0 | 0 | | |
| setup and hold slack, worse of the slow and fast Liberty corners, 5 % derate (encoder_flow) | routed encoder | 0 ns | 0.94 ns and 0.13 ns | | |
| encoder power, typical Liberty, half the inputs toggling a cycle (encoder_flow) | routed encoder | none | 2.38 mW | | |
| input-referred noise, 1 to 100 MHz (frontend_noise) | extracted core, .noise estimate | none | 62.4 uV rms | 55.6 uV rms | 70.3 uV rms |

ENOB on transistors is 6.02, 5.70 and 5.62 bits at tt, slow and fast. The highest VCE of converter_sine is 1.46 V at fast, and that figure was checked against trtol = 0.5, which gave the same 128 codes and the same VCE to 0.001 mV (doc/notes/fast-corner-operating-point.md). The model's 97 MHz SNDR at slow, the worst corner, is 33.18 dB without mismatch, and 32.58 dB in the worst of 20 seeded draws of mismatch and noise (sndr_mismatch). Over 200 draws at every corner (`make model_mismatch`) the model's peak INL spreads much as frontend_dc's samples do (doc/model.md).

Over CI's 20 mismatch samples the peak INL is 0.56 LSB at worst and the peak DNL 0.41 LSB. The 100 samples of `make mismatch_long` give 2 over 0.6 LSB of INL (doc/notes/mismatch-long.md). At fast, where the INL without mismatch is 0.48 LSB, mismatch takes most parts past the 0.6 LSB INL limit that the specification sets over the mismatch set at tt: CI's 20 fixed-seed samples run at fast (`make mismatch_fast`, extracted core) gave a peak INL of 0.674 LSB on average, 14 of 19 samples over 0.6 LSB (worst 0.980 LSB) and 7 over 0.5 LSB of DNL, and one sample lost its operating point (doc/notes/inl-mismatch-fast.md). No row of the specification judges that corner with mismatch. On the extracted core the gain-stage offset sigma over the 30 samples is 0.82 mV. A sigma over 30 samples has a standard error of about 13 %, and one over 20 about 16 %. The folder, comparator and ladder sigmas are the project's own rows, measured for the model's draws.

The comparators' four-unit preamps halve their offsets in the DC rows but load the ring taps four times as much, and the folders' eight-unit pairs double the collectors on the ring's drivers and the bases on the gain stages. These set the front end's bandwidth, 0.34 GHz at tt against the 1.2 GHz design target. On the tt parameters of commit 7e69d2d, before the redraw, the model put the cost of the front end's bandwidth at about 0.75 dB of SNDR at 97 MHz, because every fine signal is delayed alike (doc/model.md).

![DNL and INL at tt](doc/dnl_inl.png)

![Output spectrum on transistors](doc/spectrum.png)

Both plots are from the same CI run of commit ad08584, with the extracted core: the DNL and INL from frontend_dc's DC sweep at tt with the model bench's levels beside them, and the spectrum of converter_sine at each corner. `make plots RUN="..."` draws them, and the model's 97 MHz spectrum (doc/model_spectrum.png), from the run folders that a whole `signoff run signoff/slif.toml` leaves in build/signoff/slif/spec. The design review is doc/design_review.rst, and each design failure met so far has a note under doc/notes/.

## Layout

![input core layout](doc/layout.png)

The input core, 639.5 um by 574.2 um (0.367 mm2), is drawn by `layout/input_core.py` from the kit's PCells, with the even gain stages left of the ladder and the odd stages right of it, and the four positions of every quad in common-centroid rows (doc/layout.md). In `signoff run signoff/input_core.toml` of the whole CI run of commit ad08584 it has no DRC violation, LVS matches 3,352 devices and 56 ports, and the planted layout fault (one row of every stage drawn as the wrong position) is caught by LVS. The largest distance of a stage crossing from the endpoint line, on the extracted netlist with self-heating on, is 0.0034, 0.0043 and 0.0023 LSB at tt, slow and fast (input_core_dc, extracted, against 0.15 LSB).

![encoder layout](doc/encoder_layout.png)

The encoder is routed by the kit's stock OpenROAD flow (`make flow`, which runs `flow/run_flow.py` with `flow/config.mk` and `flow/constraint.sdc`, its outputs in build/flow/) at 200 MHz, timed at the slow and fast Liberty corners with a 5 % derate. The die is 141.60 um by 141.60 um with the platform's power ring, and its 374 cells (51 flip-flops) take 5,218 um2 of the 10,827 um2 core (`make flow` on the encoder of this tree; the picture is from that run). `make flow_png` draws the picture from the routed GDS. `signoff/pending` lists every open item with its reason.

## Running it

You need the tools of the project's machine image: ngspice 45 with d_cosim, Icarus Verilog, Verilator 5 (for the real-number model), KLayout 0.30 (for the input core's layout), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (for the encoder's flow), GNU make, Python 3 with numpy (and matplotlib for `make plots`), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges every figure against the specification. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Set up and build (installs pytest if it is missing, regenerates the generated netlists and benches, compiles the encoder for d_cosim, writes the input core's GDS, and extracts it with `signoff extract` into the netlist with merged parallel units that most benches simulate, about 5 minutes):

    python3 -m pip install pytest && make build

Run the main job, every bench at the typical, slow and fast corners and the mismatch sets:

    signoff run signoff/slif.toml

The drawn input core has a configuration of its own, which runs DRC, LVS, extraction, its DC row on the extracted netlist and the planted layout fault: `signoff run signoff/input_core.toml`. SLIF8 has one too, `signoff run signoff/slif8.toml`, and its long records run with `make slif8_long`.

Run the tests of the measurement code:

    make test

`bash .ci/run` does all of this, as CI does, with the three configurations side by side, and prints `signoff/pending` and its own wall time.

The longer records are make targets, not part of CI, and their results are recorded in the documents they name:

| target | what it runs | record |
| --- | --- | --- |
| `make mismatch_long` | frontend_dc and gain_offset on 100 mismatch samples at tt drawn with another seed (`MISMATCH_SEED`, 1009 unless set), in build/mismatch_long; `tools/mismatch_long.py` prints the mean, sigma and worst of peak DNL and INL, the samples over each limit or with D or OVR wrong, and the offset sigma, and exits with status 1 if any sample has no figure | doc/notes/mismatch-long.md |
| `make model_mismatch` | the model on 200 seeded draws of mismatch and noise at every corner: 97 MHz SNDR, peak DNL and INL | doc/model.md, doc/model_mismatch.csv |
| `make model_sweep` | the model's SNDR over folder gain and linear range under the headroom limit, with mismatch and noise | doc/model.md, doc/model_sweep.csv and .png |
| `make model_linearity` | the model's ramp histogram and SNDR from 10 to 100 MHz | doc/model.md |
| `make plots RUN="..."` | the datasheet's curves from the run folders of a whole `signoff run` | doc/*.png |
| `make slif8_long` | SLIF8's three long parts below, from signoff/long/slif8_long.toml | the README's SLIF8 section |
| `make slif8_records` | SLIF8's 128-sample sine and its ramp over all codes at every corner, each in overlapping segments side by side (`SEGMENT_WORKERS` at a time, 4 unless set), in build/slif8_long/records | the README's SLIF8 section |
| `make slif8_points` | SLIF8's bias loops at slow and fast, and power-up and the stopped clock at every corner's supply and both ends of the temperature range, in build/slif8_long/points | the README's SLIF8 section |
| `make slif8_mismatch` | SLIF8's gain8_offset on 30 mismatch samples and frontend8_dc on 20 at tt (`MISMATCH_JOBS` at a time, 4 unless set), in build/slif8_long/mismatch | the README's SLIF8 section |
| `make slif8_join` | SLIF8's 128-sample sine run whole at tt, and `tools/join_check.py`, which compares its ENOB with the joined record of `make slif8_records` (0.02 bit allowed) and exits with status 1 beyond it | the README's SLIF8 section |

On the present front end `make mismatch_long` found 2 of 100 samples over 0.6 LSB of peak INL (worst 0.721 LSB), none over 0.5 LSB of DNL, none with OVR wrong beyond full scale, and every operating point converged.

## Cells

| cell | file | contents |
| --- | --- | --- |
| input_core | spice/input_core.spice (generated by tools/gen_input_core.py), layout/input_core.py | ladder, a sink of 20 units, MIM tap decoupling, 16 quad gain stages with cascodes and loads; simulated as its extracted netlist with parallel units merged |
| input_core_units | build/spice/input_core_units.spice and build/gds/input_core_units.gds (written with the two above) | the same schematic and drawing under another name, simulated unit by unit as signoff extracts it, for the mismatch benches |
| folder | spice/folder.spice | one four-times folder with pairs of eight units a side, tails of four units, a dummy pair and 1.6k loads, used 4 times |
| interp_ring | spice/interp_ring.spice | 32 ring segments and the series resistors |
| coarse | spice/coarse.spice | 4 coarse quads, two one-fold stages and the two-fold window with delay capacitors, and the two overrange quads of 24 units a transistor at -400 and +400 mV |
| comparator | spice/comparator.spice | preamp, master and slave latches, level shift to DVDD CMOS, used 21 times |
| clock_buffer | spice/clock_buffer.spice | cascoded CML receiver, comparator clock lines, DCLK |
| bias | spice/bias.spice | VBH from a reference of four units, VBL and VCAS, from IREF |
| folder, coarse and comparator, merged and unit by unit | build/spice/*_merged.spice and build/spice/*_units.spice (written by tools/unit_cells.py in `make netlists`) | the three cells with their parallel units merged, which every bench without mismatch simulates, and unit by unit under the names folder_units, coarse_units and comparator_units for the mismatch samples of frontend_dc, folder_offset and comparator_offset |
| slif | spice/slif.spice | analog top level |
| encoder | rtl/encoder.sv | bubble correction, the fine code read in the window of the circular code that holds its edge, coarse select, clamps, reset |
| encoder flow | flow/config.mk, flow/constraint.sdc, flow/run_flow.py | the stock OpenROAD flow's design configuration, constraints and script |

## Testbenches

Every bench is a plain ngspice deck under `benches/`, run by `signoff` at the typical, slow and fast corners of the specification (tt: 2.5 V, 1.2 V, 27 C; slow: ss with the worst-case resistor, capacitor and HBT corners, 2.3 V, 1.14 V, -20 C; fast: ff with the best-case ones, 2.7 V, 1.26 V, 85 C). The whole-converter benches are written by `tools/gen_converter_benches.py`, and bias_loop, powerup and clock_stopped by `tools/gen_bias_benches.py`. Both list every npn's collector and emitter for vce_max_v. The ring and front-end block benches (ring_delay, folder_knee, stage_headroom and frontend_ac) are written by `tools/gen_block_benches.py`, which copies their instances of the converter's cells from the top level of spice/slif.spice and sizes their loops over the gain stages and the ladder sink's units by the constants of `tools/gen_input_core.py`. ladder_offset is written by `tools/gen_input_core.py` from the same lines that draw the ladder in spice/input_core.spice.

In the netlist column, "extracted core, merged" means the drawn input core's extraction with its parallel units merged, and the folder, coarse and comparator schematics merged the same way (build/spice/*_merged.spice), with the other cells as schematics. Merging gives the same codes and takes the converter from 4,672 npn to 757 instances (tools/unit_cells.py). The benches that draw mismatch take their cells unit by unit, because copies made with m share one mismatch draw. signoff's table.md and values.csv call all of these "schematic".

| bench | netlist | what it does |
| --- | --- | --- |
| converter_sine | extracted core, merged | whole converter with the encoder in Icarus, 128-sample coherent sine of 17 cycles (26.5625 MHz, 0.78 V pp); prints enob, sndr_db, power_mw and vce_max_v |
| converter_ramp | extracted core, merged | whole converter on a ramp of 0.5 LSB a sample from -0.42 V to +0.42 V (135 samples); prints missing_codes and vce_max_v. The DNL rows hold every code at least 0.5 LSB wide, so the step cannot skip one |
| frontend_dc | extracted core and every cell unit by unit | DC sweep of the whole converter, its input core, folders, coarse channel and comparators unit by unit, with the clock held (masters tracking), from a balanced input down to -0.6 V and then up to +0.6 V, the rising pass read; transition levels from every comparator's master outputs, so that the comparators' own offsets count (dnl_max_lsb, inl_max_lsb), the same from the ring taps (ring_dnl_max_lsb, ring_inl_max_lsb), codes 1 and 62, coarse thresholds, the decoded code at the middle of codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63, and the code and OVR at eight points beyond full scale (ovr_errors) |
| gain_offset | extracted core unit by unit, merged folders | input core (unit by unit) with its folders, narrow DC sweep at G7's crossing; offset_mv of one stage a mismatch sample |
| folder_offset | folder unit by unit, bias (schematics) | one folder unit by unit on the bias cell, its pairs driven by ideal sources at the stage outputs' 2.062 V common mode, each pair swept through its zero with the pairs below it at +0.387 V and those above it at -0.387 V; offset_mv_0 to offset_mv_3 at the stage outputs, and offset_mv of pair 1 |
| comparator_offset | comparators unit by unit, clock buffer and bias (schematics) | four comparators unit by unit, each on its own 1.4k a side at AVDD - 0.5 V, clock held with CLKP low through the clock buffer; the input at which each master's output crosses zero (offset_mv_0 to offset_mv_3, and offset_mv of the first). The latch's regeneration is not included |
| ladder_offset | the ladder's and sink's devices as drawn, bias (schematic) | the drawn ladder and sink without the tap decoupling, REFT at 1.6375 V through 2 ohm, VBH from the bias cell, operating point; seg_mv_1 to seg_mv_16 and tap_error_mv, the error of LT8 from the midpoint of REFT and LT16 |
| input_core_dc | extracted core (signoff/input_core.toml) | input core with its folders, DC sweep over +/-420 mV; crossing_error_lsb of the 16 stage crossings from their endpoint line (signoff/input_core.toml, extracted) |
| ring_delay | ring, comparators, clock buffer and bias (schematics, comparators merged) | interpolation ring driven by the folder loads at 4 x 97 MHz; every tap's source resistance and the delay spread of the 16 fine signals |
| folder_knee | extracted core, merged | folding signal gain, linearity over 37.5 mV of a crossing, and knee |
| stage_headroom | extracted core, merged | least VCE of the gain-stage inputs, cascodes, tails and folder devices over the range and 10 % over range |
| ladder_dynamic | extracted core, merged | ladder tap error with a full-scale 97 MHz input |
| frontend_ac | extracted core, merged | bandwidth and delay of the fine path and of the coarse path |
| comparator | comparators merged and clock buffer (schematics) | decisions at +/-15 mV, output delay after the sampling edge, currents |
| clock_buffer | clock buffer and comparators merged (schematics) | clock lines with the 21 comparators as load, DCLK delay and duty |
| bias_loop | extracted core, merged | loop gain of the VBH and VBL reference loops by Tian's method, broken at the reference bases, with the whole converter on the lines; crossover and margin of each, and phase_margin_deg |
| powerup | extracted core, merged | whole converter while AVDD, DVDD, IREF and REFT ramp up and down in the orders of the datasheet, clock parked, at most 5 ns a step, each state at full AVDD held 50 ns; vce_max_v overall and for each order |
| clock_stopped | extracted core, merged | whole converter with each clock pin held at 1.45, 1.6 and 1.75 V in turn, 60 ns a state with 50 ps moves; vce_max_v over the run, VBH in each state and its deviation from the two running phases |
| model | block simulations on the extracted core, merged; the model in Verilator | command bench (model/bench.py): block simulations of the front end, clock buffer and comparator at its corner, fitted into the real-number model (model/, doc/model.md), which runs with the encoder in Verilator; prints sndr_db (97 MHz, 4096 samples), enob_nyquist, at slow sndr_mismatch_db (the worst of 20 seeded draws of mismatch and noise) and, at tt, transition_error_lsb against the masters' levels of frontend_dc's own deck on the merged core, which it runs beside the block simulations and no fit reads |
| encoder_tb | RTL behind the model's nominal front end, Icarus | command bench (benches/encoder_tb.py, benches/encoder_tb.sv): the model's front end with its nominal parameters drives rtl/encoder.sv through ramps and sines, with single and double bubbles around the ring and across its wrap, bubbles next to the edge, coarse bits shifted up to 7.9 LSB either way, inputs to twice full scale and a reset in the middle of a record; every word is checked against the code of the input at its sampling edge, from the model's own transition levels; then drives the encoder directly with every code, every single wrong fine comparator at every code and every adjacent pair at every code; prints words_checked, failures, largest_single_error and largest_pair_error |
| encoder_reset | RTL, Icarus | command bench (benches/encoder_reset.sv): the encoder alone in Icarus, RST_N low from time zero while the clock is unknown for 1 ns and then runs, released between clock edges and later pulsed low for 0.8 ns between two edges; every input is unknown until 0.2 ns before the falling edge that takes the first valid word (the one sampled on the second rising edge after the release), and again for the words that the pulse clears. D and OVR are read 0.5 ns after each fall of RST_N and after every rising edge; every word before the first valid one must read 0 with OVR low, and none after it may hold X or Z (42 and 40 words); prints unknown_outputs, the count of bits that break either rule, with bits_not_cleared, bits_unknown and the words read |
| encoder_flow | RTL through the routed flow | command bench (flow/run_flow.py): the stock OpenROAD flow on rtl/encoder.sv, then typical power from the routed netlist and parasitics; prints route_violations, setup_slack_ns and hold_slack_ns (the worse of the slow and fast corners), power_mw and area_um2 |
| frontend_noise | extracted core, merged | input-referred noise of the front end from .noise, an estimate because ngspice has no periodic noise analysis and its devices are silent in transient |

The ring_delay, folder_knee, stage_headroom and frontend_ac benches load the ring taps with the 16 fine comparator cells, and frontend_ac its coarse outputs with the five coarse ones, wired as in the converter, with the clock held low through the clock buffer so that every master latch tracks. ladder_dynamic ends at the folders and the coarse quads.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must make its check fail.

| patch | slip | caught by |
| --- | --- | --- |
| tests/faults/clock_receiver_drop.patch | the upper resistor of the clock receiver's loads, which sets the cascode bases, typed ten times as long | vce_clock (clock_buffer) |
| tests/faults/ring_segment_length.patch | the ring segments typed ten times as long | sndr_model, through the model's fitted tap delays |
| tests/faults/encoder_bubble_term.patch | the bubble correction's third majority term dropped | encoder_bench (encoder_tb) |
| tests/faults/encoder_output_reset.patch | the output register's reset dropped, so D and OVR are registered only on the clock | encoder_reset |
| tests/faults/encoder_f4_single_bit.patch | f4 taken from corrected bit 15 alone and the fine code from the count of the corrected bits, as before the window of the ring | encoder_pair_error (encoder_tb) |
| tests/faults/layout_row_order.patch | one row of every gain stage drawn as the wrong position | LVS (signoff/input_core.toml) |
| tests/faults/encoder8_bubble_term.patch | encoder8's bubble correction without its third majority term | encoder8_bench (signoff/slif8.toml) |

With the bubble fault in a scratch copy, encoder_tb reported 1,164 wrong words of 4,951, and with the f4 fault a largest pair error of 16 codes (doc/notes/encoder-f4-vote.md).

With the output register's reset dropped, encoder_reset reports unknown_outputs = 11 against 0 on the encoder: D and OVR read X 0.5 ns after time zero and keep the last word through the pulse. The clock runs during reset, so the first rising edge loads D from the cleared stage before it, and no word read on a clock edge shows the fault; only the reads just after RST_N falls do. The earlier form of the test, with known inputs before the release and no read before it, passed on this fault.

## SLIF8

SLIF8 is the 8-bit, 200 MS/s member of SLIF, on the same ports, supplies, clock and full scale (0.8 V pp, so one LSB is 3.125 mV), with D[7:0]. Its front end is the cascaded folder of the 1997 thesis (sections 3.2, 3.3 and 7.1 to 7.4): 36 gain stages 25 mV apart, 12 three-times folders, four three-times combiners that give nine-times folding signals, and a circular ring that interpolates them by eight into 32 fine signals. This is its first cut: every analog block is a transistor schematic sized for tt, no block is drawn, and the rows are the project's own (signoff/slif8.toml, not locked).

```
VINP/VINN --> input_core8: 36-tap rppd ladder (2 mA, 350 pF of MIM), 36 quads G0..G35, 64 npn a transistor
          --> 12 folder3 T(j,m) on G(j+4m), G(j+4m+12), G(j+4m+24), three pairs of 8 units a side
          --> 4 combiner3 C0..C3 on T(j,0..2), polarity (+, -, +), nine crossings 100 mV apart
          --> interp_ring8: 64 rppd segments, 8 a gap, delay-equalising series resistors
          --> 32 fine comparators ------------------------------------------------+
VINP/VINN --> coarse8: 8 of SLIF's coarse quads at codes 16, 48, ..., 240, MIM-delayed --+--> encoder8 --> D[7:0], OVR
                   --> 8 coarse comparators -----------------------------------------+
CLKP/CLKN --> clock_buffer8 (two of SLIF's buffers, 20 comparators each) --> comparator clocks, DCLK
IREF, REFT --> bias8, ladder
```

### Results in CI

Every figure in this table is from the whole `.ci/run` of commit 9599154, on the schematics with their parallel units merged (the netlist column). The comparator is SLIF's cell, unchanged, and the coarse quads are SLIF's. Rows that miss their limit stand in signoff/pending with their figures.

| figure | netlist | limit (the project's own) | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| ENOB, 32-sample sine of 5 cycles, 31.25 MHz (converter8_short) | merged schematics | 6.5 at tt | 6.90 | | |
| highest npn VCE (converter8_short) | merged schematics | 1.5 V | 1.32 V | | |
| power, AVDD, DVDD, REFT and IREF, without the routed encoder8 (converter8_short) | merged schematics | 110 mW at tt (75 mW stretch, not judged yet) | 98.6 mW | | |
| peak DNL, levels at the masters (frontend8_dc) | merged schematics | 0.5 LSB | 0.091 LSB | 0.120 LSB | 0.079 LSB |
| peak INL, endpoint (frontend8_dc) | merged schematics | 1.0 LSB | 0.171 LSB | 0.217 LSB | 0.211 LSB |
| D and OVR wrong at ten points from -800 to +800 mV (frontend8_dc) | merged schematics | 0 | 0 | 0 | 0 |
| zero crossings of one combiner, 100 mV apart (combiner8_dc) | folder3 and combiner3 on ideal stages | 9 | 9 | 9 | 9 |
| spread of the fine signals' delays into the comparators (ring8_delay) | ring and bias schematics, comparators merged | 6 ps (design target) | 11.64 ps, missed | 15.95 ps, missed | 7.75 ps, missed |
| coarse lead over the fine path at 100 MHz (frontend8_ac) | merged schematics | 100 ps (design target) | 72.0 ps | 166.3 ps, missed | 11.0 ps |
| bandwidth, input to fine signal 28 (frontend8_ac) | merged schematics | printed, no limit | 0.211 GHz | 0.188 GHz | 0.237 GHz |
| largest dynamic ladder tap error, full-scale 97 MHz input (ladder8_dynamic) | merged schematics | 0.8 mV (design target) | 1.745 mV, missed | 1.897 mV, missed | 1.573 mV, missed |
| highest npn VCE of the input core, folders and coarse quads under that input (ladder8_dynamic) | merged schematics | 1.5 V | 1.166 V | 0.948 V | 1.456 V |
| least phase margin of the VBH and VBL loops (bias8_loop) | merged schematics | 45 deg | 73.8 deg | | |
| highest npn VCE at power-up and power-down (powerup8) | merged schematics | 1.5 V | 1.37 V, not shown converged: with trtol = 0.5 the run stops at 2.35 us (doc/notes/powerup8-hot-timestep.md) | | |
| highest npn VCE with the clock stopped or parked (clock8_stopped) | merged schematics | 1.5 V | 1.25 V | | |
| VBH with the clock stopped or parked against running (clock8_stopped) | merged schematics | printed, no limit | 0 mV | | |
| encoder8 words wrong with ideal comparators, 1,280 checked (encoder8_tb) | RTL | 0 | 0 | | |
| largest code error, one wrong fine comparator at any code (encoder8_tb) | RTL | 1 code | 1 | | |
| largest code error, two adjacent wrong fine comparators at any code (encoder8_tb) | RTL | 6 codes | 3 | | |
| D or OVR not cleared in reset, or unknown after the first valid word (encoder8_reset) | RTL in Icarus | 0 | 0 | | |

### Long records

`make slif8_long` runs the records that are too long for CI's share, in three parts, each with its own run folder under build/slif8_long, and `make slif8_join` checks the joined sine against the same record run whole. They ran once, as listed below, and their failures are recorded with them.

| part | what it runs | commit | wall time | CPU minutes |
| --- | --- | --- | --- | --- |
| `make slif8_records` | the 128-sample sine and the ramp over all codes at every corner, in segments | 994ab51 | 131.9 min | 550.9 |
| `make slif8_join`, its run | the 128-sample sine run whole at tt | 994ab51 | 56.3 min | 27.8 |
| `make slif8_points` | the bias loops at slow and fast, power-up and the stopped clock at every corner's supply and both temperature ends | 86212fd | 36.5 min | 48.2 |
| `make slif8_mismatch` | gain8_offset on 30 samples and frontend8_dc_units on 20, at tt | f84a97b | 141.1 min | 383.6 |

The parts ran side by side on one 8-core machine with other design runs beside them, so their wall times are longer than on a quiet machine. The last 40 minutes of `make slif8_mismatch` ran at nice 19 beside the CI run of commit 9599154. CPU minutes are `/usr/bin/time`'s user and system time of the make target, and of the signoff command for `make slif8_join`'s run.

| figure | netlist | limit (the project's own) | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| ENOB, 128-sample sine of 17 cycles, 26.5625 MHz, joined from four segments (converter8_sine) | merged schematics | 7.0 at tt, 6.8 at every corner | 7.303 | 6.859 | 7.394 |
| highest npn VCE in the sine's segments (converter8_sine) | merged schematics | 1.5 V | 1.336 V | 1.244 V | 1.471 V |
| overlapping sine samples whose codes differ, of 16 (converter8_sine) | merged schematics | 0 | 0 | 1, missed | 2, missed |
| ENOB of the same 128 samples run whole (converter8_sine_whole) and its distance from the joined record | merged schematics | within 0.02 bit | 7.279, 0.024 bit, missed | | |
| highest npn VCE of the same 128 samples run whole (converter8_sine_whole) | merged schematics | 1.5 V | 1.314 V | | |
| missing codes, ramp of 532 samples joined from eight segments (converter8_ramp) | merged schematics | 0 | 0 | 0 | 0 |
| overlapping ramp samples whose codes differ, of 28 (converter8_ramp) | merged schematics | 0 | 1, missed | 1, missed | 3, missed |
| highest npn VCE in the ramp's segments (converter8_ramp) | merged schematics | 1.5 V | 1.349 V | 1.244 V | 1.476 V |
| least phase margin of the VBH and VBL loops (bias8_loop) | merged schematics | 45 deg | 73.8 deg | 76.9 deg | 70.2 deg |
| highest npn VCE at power-up and power-down, at -20 C and 85 C (powerup8) | merged schematics | 1.5 V | 1.445 V; stopped at 85 C | 1.458 V; 1.449 V | 1.435 V; stopped at 85 C |
| highest npn VCE with the clock stopped or parked, at -20 C and 85 C (clock8_stopped) | merged schematics | 1.5 V | 1.306 V; 1.239 V | 1.305 V; 1.170 V | 1.337 V; 1.443 V |
| VBH with the clock stopped or parked against running, at both temperatures (clock8_stopped) | merged schematics | printed, no limit | 0 mV | at most 0.002 mV | at most 0.001 mV |
| gain-stage offset sigma, G17, 30 samples (gain8_offset) | input_core8 unit by unit | 0.9 mV | 0.560 mV | | |
| peak DNL, levels at the masters, mismatch samples (frontend8_dc_units) | unit by unit | 0.5 LSB in every sample | 0.414 to 1.059 LSB, over 0.5 in 16 of 20, missed | | |
| peak INL, endpoint, mismatch samples (frontend8_dc_units) | unit by unit | 1.0 LSB in every sample | 0.662 to 1.379 LSB, over 1.0 in 5 of 20, missed | | |
| D and OVR wrong beyond full scale, mismatch samples (frontend8_dc_units) | unit by unit | 0 | 0 in 20 | | |

The records of make slif8_records and make slif8_join ran on commit 994ab51, with coarse8's first delay capacitors of 18 um a side; CI's converter8_short reads the same 32 codes with the 22 um ones (CI runs of commits ac92d06 and 9599154). The sine and ramp segments each start from the negative peak or the ramp's bottom, where the operating point converges, blend into their own part of the record over two cycles of reset, and read their codes from sample index 16, after eight cycles of warm-up (doc/notes/slif8-segments.md). That warm-up is too short. Every overlapping code that differs is the later segment's first sample, one code apart, and the record run whole at tt differs from the joined one at one sample, by one code, which moves ENOB by 0.024 bit. The segment's codes are the same with trtol = 0.5, so the difference is the converter's state 16 to 21 cycles after its clock starts, not the time step. The overlap and join rows stay missed until a longer warm-up is set from a measured settling time.

powerup8 stopped with 'timestep too small' at 85 C at tt and fast, at 2.28 and 2.17 us in the first AVDD ramp, as SLIF's powerup once did (doc/notes/powerup8-hot-timestep.md). The four other points passed, and CI's point at tt and 27 C passes. The DC sweep on the mismatch set misses its DNL row in 16 of its 20 samples, by the comparators' offsets behind an input-to-ring gain of about 5 where the plan asks 8 (doc/notes/slif8-mismatch-benches.md). Its INL misses in 5 of the 20 samples.

SLIF8's gain stage reaches 3.4, not the twice SLIF's gain that the plan's matching budget assumes, because a degenerated quad with SLIF's 0.4 V swing tops out near 3.9 (doc/notes/slif8-stage-gain.md). The ring's delay spread misses its 6 ps target because taps p and 8 - p split with the direction the folding signal travels round the ring (doc/notes/ring8-delay-spread.md). The coarse lead misses at slow because one pole on the coarse quads' outputs can add at most 0.8 ns at 100 MHz (doc/notes/coarse8-delay-capacitors.md), and the dynamic tap error needs about 2.6 times the 350 pF of decoupling (doc/notes/ladder8-tap-error.md). The first whole converter read code 0 at every sample until encoder8's d_cosim wrapper took its 42 inputs on two ports, because Icarus carries at most 32 bits a port (doc/notes/cosim-vector-width.md). The model of SLIF8 and its two rows are still to come, and stand in signoff/pending.

### Cells and benches

| cell | file | contents |
| --- | --- | --- |
| input_core8 | spice/input_core8.spice (generated by tools/gen_input_core.py with SLIF8's sizes) | 35 ladder segments of 6.25 ohm, 350 pF of tap decoupling, a sink of 20 units, 36 quads with cascodes and loads |
| folder3, combiner3 | spice/folder3.spice, spice/combiner3.spice | the two folding levels, three pairs each, gain about 1.4 each; the folders' loads hang under a 0.3 V common-mode drop that keeps the combiners' collector-base junctions reverse biased |
| interp_ring8 | spice/interp_ring8.spice (generated by tools/gen_interp_ring.py) | 64 segments of 400 ohm and their series resistors |
| coarse8 | spice/coarse8.spice | eight of SLIF's coarse quads and their delay capacitors (22 um a side, about 0.73 pF) |
| bias8, clock_buffer8 | spice/bias8.spice, spice/clock_buffer8.spice | SLIF's bias cell with followers for SLIF8's lines, and two of SLIF's clock buffers |
| slif8 | spice/slif8.spice (generated by tools/gen_slif8.py) | analog top level |
| encoder8 | rtl/encoder8.sv | bubble correction, the fine code in the window of the 64-place ring, the coarse count k from -1 to 4, clamps, reset |

| bench | netlist | what it does |
| --- | --- | --- |
| converter8_short | merged schematics | whole converter with encoder8 in Icarus, 32-sample coherent sine of 5 cycles (31.25 MHz, 0.78 V pp) from its reset; prints enob, power_mw and vce_max_v |
| frontend8_dc | merged schematics | DC sweep with the clock held, from a balanced input down to -0.8 V and up to +0.8 V; the 255 transition levels at the comparators' masters, DNL and INL, the coarse thresholds, and D and OVR at +/-390, +/-410, +/-450, +/-600 and +/-800 mV (ovr_errors) |
| combiner8_dc | folder3, combiner3 and SLIF's bias on nine ideal stages | one combiner's DC transfer: its crossings, their spacing and its limit, and the folders' and combiner's gain, VCE and VCB |
| ring8_delay | ring, comparators merged, clock buffer and bias (schematics) | interp_ring8 driven by eight stand-ins for the combiner outputs (1.33k and a 9 x 97 MHz current each), the 32 fine comparators as load with the clock held; the spread of the fine signals' delays (delay_spread_ps) |
| frontend8_ac | merged schematics | the front end with its bias, ring, coarse channel and 40 comparators, clock held, one AC analysis at CC3's threshold (-50 mV); bandwidth to fine signal 28 (bw_ghz) and the coarse lead at 100 MHz (coarse_delay_diff_ps) |
| ladder8_dynamic | merged schematics | input_core8 with its folders and coarse8 under a full-scale 97 MHz sine; the largest dynamic tap error (tap_error_mv) |
| bias8_loop | merged schematics | loop gain of bias8's VBH and VBL loops by Tian's method, with the whole converter on the lines; phase_margin_deg |
| powerup8 | merged schematics | the whole converter while AVDD, DVDD, IREF and REFT ramp up and down in the datasheet's orders, as SLIF's powerup; vce_max_v |
| clock8_stopped | merged schematics | the whole converter with each clock pin held at 1.45, 1.6 and 1.75 V in turn, as SLIF's clock_stopped, the input half an LSB above mid-scale (doc/notes/clock8-stopped-operating-point.md); vce_max_v and the VBH deviation |
| encoder8_tb, encoder8_reset | RTL, Icarus | every code, every single wrong fine comparator and every adjacent pair at every code, coarse thresholds 15 LSB off, inputs to twice full scale; and SLIF's reset test on encoder8 |
| converter8_sine, converter8_ramp | merged schematics | `make slif8_records`: the 128-sample sine of 17 cycles (26.5625 MHz) in four segments of 32 samples, and a ramp of 0.5 LSB a sample over 532 samples (about -0.416 to +0.414 V) in eight of 66, each segment from its own operating point and reset and four samples longer than its stride; benches/converter8_segments.py runs them side by side, joins their codes and prints overlap_mismatches, the codes of overlapping samples that differ |
| converter8_sine_whole | merged schematics | `make slif8_join`: the same 128 samples run whole at tt, which `tools/join_check.py` compares with the joined record (0.02 bit allowed) |
| gain8_offset | input_core8 unit by unit, merged folders | `make slif8_mismatch`: G17's input-referred offset on 30 mismatch samples |
| frontend8_dc_units | input core, folders, combiners, coarse channel and comparators unit by unit | `make slif8_mismatch`: frontend8_dc on 20 mismatch samples |
| input_core8_dc | input_core8 (merged) and SLIF's bias | DC sweep of the input core alone, its 36 crossings against their endpoint line; a designer's bench, in no configuration |

The benches are written by SLIF's generators made to take the converter's size (tools/gen_converter_benches.py, gen_block_benches.py and gen_bias_benches.py), except gain8_offset, which is hand-written as SLIF's gain_offset is. The planted fault tests/faults/encoder8_bubble_term.patch drops a term of encoder8's bubble majority, which encoder8_bench catches.

## Run time

The table gives each bench's CPU minutes at each corner in the whole `.ci/run` of commit f73cdbe on a clean clone with an empty HOME and shared/ beside it, on an 8-core machine with a 2.45 GHz processor. The three configurations run side by side, and SLIF8's on two cores (`signoff run -j 2`), the two that SLIF's six converter runs leave. Two scratch settling runs of SLIF8's sine ran beside it at nice 19. `tools/cpu_sampler.py` samples every simulator process of the job from /proc every 3 s, so a run under 3 s reads as none, and `tools/runtime_table.py` adds its report (build/ci/cpu.txt) up by bench and corner. "Other runs" are the mismatch samples and the temperature points.

| configuration | bench | tt | slow | fast | other runs | all |
| --- | --- | --- | --- | --- | --- | --- |
| slif | frontend_dc | 2.4 | 3.2 | 2.0 | 50.6 in 20 | 58.2 |
| slif | converter_sine | 11.2 | 11.6 | 10.7 |  | 33.5 |
| slif | converter_ramp | 11.1 | 10.9 | 10.9 |  | 32.9 |
| slif | gain_offset |  |  |  | 13.7 in 30 | 13.7 |
| outside the benches | preparation, layout checks, flow and tests |  |  |  | 8.4 in 15 | 8.4 |
| slif8 | frontend8_dc | 1.7 | 4.3 | 2.0 |  | 8.0 |
| slif8 | converter8_short | 7.2 |  |  |  | 7.2 |
| slif | clock_stopped | 0.6 | 0.7 | 0.7 | 4.0 in 6 | 6.0 |
| slif | model | 2.0 | 1.6 | 1.4 |  | 5.0 |
| slif | powerup | 1.5 | 1.4 | 1.5 |  | 4.4 |
| slif, fault ring_segment_length | model | 1.5 | 1.7 | 1.2 |  | 4.4 |
| slif | clock_buffer | 0.4 | 0.4 | 0.5 | 2.4 in 6 | 3.7 |
| slif | frontend_noise | 1.0 | 0.9 | 1.5 |  | 3.4 |
| slif | bias_loop | 1.1 | 0.6 | 1.3 |  | 3.0 |
| slif8 | powerup8 | 3.0 |  |  |  | 3.0 |
| slif8 | bias8_loop | 2.6 |  |  |  | 2.6 |
| slif | stage_headroom | 0.2 | 0.3 | 0.1 | 1.5 in 6 | 2.1 |
| input_core | input_core_dc | 0.5 | 0.6 | 0.6 |  | 1.7 |
| slif8 | clock8_stopped | 1.6 |  |  |  | 1.6 |
| slif | ring_delay | 0.4 | 0.5 | 0.7 |  | 1.6 |
| slif | frontend_ac | 0.5 | 0.4 | 0.6 |  | 1.5 |
| slif, fault clock_receiver_drop | clock_buffer | 0.5 | 0.4 | 0.4 |  | 1.3 |
| slif | comparator | 0.4 | 0.4 | 0.5 |  | 1.3 |
| slif8 | frontend8_ac | 0.4 | 0.3 | 0.4 |  | 1.1 |
| slif | folder_knee | 0.1 | 0.6 | 0.1 |  | 0.8 |
| slif8 | ladder8_dynamic | 0.2 | 0.2 | 0.2 |  | 0.6 |
| slif8 | combiner8_dc | 0.1 | 0.2 | 0.1 |  | 0.4 |
| slif | ladder_dynamic | 0.1 | 0.1 | 0.1 |  | 0.3 |
| slif | encoder_tb | 0.2 |  |  |  | 0.2 |
| slif8 | ring8_delay | 0.1 | 0.0 | 0.1 |  | 0.2 |
| slif, fault encoder_bubble_term | encoder_tb | 0.1 |  |  |  | 0.1 |
| slif, fault encoder_f4_single_bit | encoder_tb | 0.1 |  |  |  | 0.1 |
| slif | folder_offset |  |  |  | 0.0 in 13 | 0.0 |
| slif | comparator_offset |  |  |  | 0.0 in 14 | 0.0 |

212.3 CPU minutes sampled in all

The run of commit 9599154 took 2,406 s of wall time and 228.9 CPU minutes (`times` of the job, every process it waited for included), and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif and slif8 with only pending items failing, every planted fault caught (5 of 5, 1 of 1 and 1 of 1), and exit 0. SLIF's values.csv is identical to that of the CI run of commit ac92d06, and converter8_short reads the same 32 codes. CI's budget, 85 minutes for the whole run with SLIF8's share at most 60 CPU minutes, is stated for a machine on which the converter runs of commit 8085171 take 26 to 28 CPU minutes. On this machine the converter_sine deck of that commit took 13.9 CPU minutes at tt, so this machine is about 1.93 times as fast, and the run scales to about 77 minutes and 442 CPU minutes there. SLIF8's runs took 25.3 CPU minutes by the sampler (about 49 scaled), and its longest run, converter8_short, 7.9 CPU minutes against SLIF's 10 to 11 a converter run. ladder_offset's runs and the encoders' Icarus runs read as none or nearly none. The converter benches, about a third of the CPU, are the critical path, with `make build`'s own `signoff extract` and signoff's preparation of the input-core cells before the benches that need them.

The run of commit f73cdbe, which only adds the rows that judge the VCE of ladder8_dynamic (1.166, 0.948 and 1.456 V, met) and of the whole long sine, took 2,470 s and 244.2 CPU minutes (about 80 minutes scaled) beside two settling runs at nice 19, with the same verdicts, SLIF's values.csv and SLIF8's figures the same, SLIF8's runs at 24.7 CPU minutes, and exit 0. The run of commit ac92d06, before SLIF8's block, bias and stopped-clock benches, took 2,408 s and 228.5 CPU minutes, with SLIF8's runs at 16.1 CPU minutes.

The run of commit 632831c, the same circuit with SLIF8's sign-off on every core, took 2,648 s and 261.4 CPU minutes (about 85 minutes scaled) and ended with SIGNOFF FAIL for slif8, because a pending row stood under SLIF8's bandwidth row, which has no limit and only makes a note. Its figures were the same. The earlier CI runs, and the levers tried on the run time, are in doc/notes/ci-history.md. The benches integrate by Gear (doc/notes/gear-timestep.md), and the transient benches hold the step study's options and step pacer (doc/notes/transient-step-study.md).
