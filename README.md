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

Every figure below is from the whole `.ci/run` of commit 067fe95 on a clean clone, one `signoff run` a configuration, each bench once a corner and the mismatch samples at tt. The circuit is the redraw that closed the INL row over the mismatch set: the folders sized against their own mismatch, the span's reference and sink in units with 24-unit overrange quads, the coarse path delayed to the fine one by MIM capacitors, the ring's series resistors fitted to the taps' delays into the comparators, and the cascoded clock receiver (doc/notes/front-end-mismatch-contributors.md, overrange-beyond-full-scale.md, frontend-bandwidth.md, ring-delay-series-fit.md, clock-driver-margin.md). Each of these redraws the fixed-seed mismatch set, so the mismatch rows are judged on a new set. The transient benches hold the step study's options and step pacer, which resolve the clock driver's 10 ps VCE peak (doc/notes/transient-step-study.md). frontend_dc sweeps from a balanced input, where its operating point is found, and starts from the clock buffer's held levels and the ladder taps', as the converter benches and clock_stopped now also do (doc/notes/frontend-dc-operating-point.md, fast-corner-operating-point.md). The model's agreement row compares its levels with those of frontend_dc's own deck on the merged cells, which the model bench runs beside its block simulations and no fit reads (doc/notes/model-agreement-frontend-dc.md). The table is the datasheet's (doc/datasheet.md), which also gives the ports, timing, power-up rules and curves. Every bench that uses the input core simulates the drawn core's extraction (`signoff extract`, Magic, wiring capacitance only) with self-heating on. frontend_dc and gain_offset take it unit by unit, and every other bench takes it with its parallel units merged, which gives the same codes (Run time). The other cells are schematics with estimated wire loads, and the folder, coarse and comparator cells are merged the same way except in frontend_dc. signoff's own table.md and values.csv label every figure of this configuration 'schematic', including those of the benches that simulate the extraction. The model's figures are the real-number model's, fitted at each corner to block simulations of the same netlists (doc/model.md). Every limit is the specification's, and rows marked "design target" are the project's own.

| figure | netlist | limit | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| ENOB, 26.5625 MHz, 128 samples (converter_sine) | extracted core | 5.3 at tt, 5.0 at every corner | 6.02 | 5.70 | 5.62 |
| SNDR (converter_sine) | extracted core | | 38.01 dB | 36.07 dB | 35.57 dB |
| power, AVDD, DVDD, REFT and IREF (converter_sine) | extracted core | 60 mW at tt, 35 mW (stretch) | 48.8 mW, stretch missed | 40.8 mW | 58.2 mW |
| total power, converter and routed encoder | extracted core and routed encoder | 60 mW at tt | 50.70 mW | | |
| highest npn VCE (converter_sine) | extracted core | 1.5 V | 1.25 V | 1.27 V | 1.46 V |
| missing codes, 0.5 LSB ramp (converter_ramp) | extracted core | 0 | 0 | 0 | 0 |
| highest npn VCE (converter_ramp) | extracted core | 1.5 V | 1.20 V | 1.26 V | 1.44 V |
| SNDR, 97.02 MHz, 4096 samples (model) | model | 32 dB at every corner | 34.20 dB | 33.18 dB | 35.73 dB |
| ENOB, 99.95 MHz, 4096 samples (model) | model | 5.6 (stretch) | 5.36, missed | 5.18, missed | 5.62 |
| model transition levels against the levels at the masters of frontend_dc's deck (model) | model against extracted core | 0.2 LSB at tt | 0.062 LSB | | |
| peak DNL, levels at the comparators (frontend_dc) | extracted core | 0.5 LSB | 0.12 LSB | 0.20 LSB | 0.34 LSB |
| peak INL, endpoint (frontend_dc) | extracted core | 0.6 LSB | 0.20 LSB | 0.33 LSB | 0.48 LSB |
| peak DNL over 20 mismatch samples (frontend_dc) | extracted core | 0.5 LSB | 0.41 LSB (sample 5) | | |
| peak INL over 20 mismatch samples (frontend_dc) | extracted core | 0.6 LSB | 0.56 LSB (sample 15), 0.27 to 0.49 in the other 19 | | |
| D and OVR wrong at eight points beyond full scale (frontend_dc) | extracted core | 0 | 0, and 0 in each of 20 samples | 0 | 0 |
| gain-stage offset sigma, 30 mismatch samples (gain_offset) | extracted core | 1.0 mV | 0.82 mV | | |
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
| encoder words wrong, 4,887 checked (encoder_tb) | RTL behind the model's nominal front end | 0 | 0 | | |
| D or OVR not cleared in reset, or unknown after the first valid word (encoder_reset) | RTL in Icarus | 0 | 0 | | |
| routing violations (encoder_flow) | routed encoder | 0 | 0 | | |
| setup and hold slack, worse of the slow and fast Liberty corners, 5 % derate (encoder_flow) | routed encoder | 0 ns | 1.04 ns and 0.12 ns | | |
| encoder power, typical Liberty, half the inputs toggling a cycle (encoder_flow) | routed encoder | none | 1.93 mW | | |
| input-referred noise, 1 to 100 MHz (frontend_noise) | extracted core, .noise estimate | none | 62.4 uV rms | 55.6 uV rms | 70.3 uV rms |

ENOB is 6.02, 5.70 and 5.62 bits at tt, slow and fast, against 5.66, 5.79 and 5.88 before the redraw (CI run of commit aea8c20), and the model's 97 MHz SNDR at slow, the worst corner, is 33.18 dB, 1.18 dB above its limit. When the fitted ring was first committed it raised ENOB at tt from 5.66 to 5.84 on its own, so it is likely the larger part of the gain here, but no run of this redraw isolates it (doc/notes/ring-delay-series-fit.md). With the cascoded receiver the highest VCE of converter_sine at tt falls from 1.38 V to 1.25 V. At fast it is 1.46 V, and that figure was checked against trtol = 0.5, which gave the same 128 codes and the same VCE to 0.001 mV (doc/notes/fast-corner-operating-point.md).

Over CI's 20 mismatch samples the peak INL is 0.56 LSB at worst, against 0.625 LSB on the former draws, and the peak DNL 0.41 LSB. The overrange thresholds spread by about 2.2 mV against about 4 mV, because the span's reference and sink are now units (doc/notes/overrange-beyond-full-scale.md). The long mismatch run over 100 samples is in doc/notes/mismatch-long.md. On the extracted core the gain-stage offset sigma over the 30 samples is 0.82 mV. A scratch run of the kit's mismatch model on 100 single npn13G2 devices at 1.2 uA, the gain stage's current a unit, gives 2.6 mV of Vbe sigma a device, so a 48-unit transistor has 0.38 mV and the four transistors that meet at a crossing 0.75 mV, with about 0.1 mV more from the emitter resistors. A sigma over 30 samples has a standard error of about 13 %.

The comparators' four-unit preamps halve their offsets in the DC rows but load the ring taps four times as much, and the folders' eight-unit pairs double the collectors on the ring's drivers and the bases on the gain stages. These set the front end's bandwidth, 0.34 GHz at tt against the 1.2 GHz design target. The model puts the cost of the front end's bandwidth at about 0.75 dB of SNDR at 97 MHz at tt, because every fine signal is delayed alike (doc/model.md).

![DNL and INL at tt](doc/dnl_inl.png)

![Output spectrum on transistors](doc/spectrum.png)

Both plots are from the same CI run of commit 067fe95, with the extracted core: the DNL and INL from frontend_dc's DC sweep at tt with the model bench's levels beside them, and the spectrum of converter_sine at each corner. `make plots RUN="..."` draws them, and the model's 97 MHz spectrum (doc/model_spectrum.png), from the run folders that a whole `signoff run signoff/slif.toml` leaves in build/signoff/slif/spec. The design review is doc/design_review.rst, and each design failure met so far has a note under doc/notes/.

## Layout

![input core layout](doc/layout.png)

The input core, 639.5 um by 574.2 um (0.367 mm2), is drawn by `layout/input_core.py` from the kit's PCells, with the even gain stages left of the ladder and the odd stages right of it, and the four positions of every quad in common-centroid rows (doc/layout.md). In `signoff run signoff/input_core.toml` of the whole CI run of commit 3e02a31 it has no DRC violation, LVS matches 3,352 devices and 56 ports, and the planted layout fault (one row of every stage drawn as the wrong position) is caught by LVS. The largest distance of a stage crossing from the endpoint line, on the extracted netlist with self-heating on, is 0.0034, 0.0043 and 0.0023 LSB at tt, slow and fast (input_core_dc, extracted, against 0.15 LSB).

![encoder layout](doc/encoder_layout.png)

The encoder is routed by the kit's stock OpenROAD flow (`make flow`, which runs `flow/run_flow.py` with `flow/config.mk` and `flow/constraint.sdc`, its outputs in build/flow/) at 200 MHz, timed at the slow and fast Liberty corners with a 5 % derate. The die is 137.25 um by 137.25 um with the platform's power ring, and its 333 cells (51 flip-flops) take 4,863 um2 of the 10,001 um2 core. `make flow_png` draws the picture from the routed GDS. `signoff/pending` lists every open item with its reason.

## Running it

You need the tools of the project's machine image: ngspice 45 with d_cosim, Icarus Verilog, Verilator 5 (for the real-number model), KLayout 0.30 (for the input core's layout), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (for the encoder's flow), GNU make, Python 3 with numpy (and matplotlib for `make plots`), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges every figure against the specification. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Set up and build (installs pytest if it is missing, regenerates the generated netlists and benches, compiles the encoder for d_cosim, writes the input core's GDS, and extracts it with `signoff extract` into the netlist with merged parallel units that most benches simulate, about 5 minutes):

    python3 -m pip install pytest && make build

Run the main job, every bench at the typical, slow and fast corners and the mismatch sets:

    signoff run signoff/slif.toml

The drawn input core has a configuration of its own, which runs DRC, LVS, extraction, its DC row on the extracted netlist and the planted layout fault: `signoff run signoff/input_core.toml`.

Run the tests of the measurement code:

    make test

`bash .ci/run` does all of this, as CI does, with the two configurations side by side, and prints `signoff/pending` and its own wall time.

Check the margin against mismatch on a larger set than CI's (not part of CI): `make mismatch_long` runs frontend_dc and gain_offset on 100 samples at tt drawn with another seed (`MISMATCH_SEED`, 1009 unless set), in build/mismatch_long, and `tools/mismatch_long.py` prints the mean, sigma and worst of peak DNL and INL, the count of samples over each limit, the samples that set D or OVR wrong, and the offset sigma. It exits with status 1 if any sample has no figure. On the present front end it found 2 of 100 samples over 0.6 LSB of peak INL (worst 0.721 LSB), none over 0.5 LSB of DNL, none with OVR wrong beyond full scale and every operating point converged, against 7, 0 and 4 samples and one lost operating point before the redraw (doc/notes/mismatch-long.md).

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
| encoder | rtl/encoder.sv | bubble correction, circular code to binary, coarse select, clamps, reset |
| encoder flow | flow/config.mk, flow/constraint.sdc, flow/run_flow.py | the stock OpenROAD flow's design configuration, constraints and script |

## Testbenches

Every bench is a plain ngspice deck under `benches/`, run by `signoff` at the typical, slow and fast corners of the specification (tt: 2.5 V, 1.2 V, 27 C; slow: ss with the worst-case resistor, capacitor and HBT corners, 2.3 V, 1.14 V, -20 C; fast: ff with the best-case ones, 2.7 V, 1.26 V, 85 C). The whole-converter benches are written by `tools/gen_converter_benches.py`, and bias_loop, powerup and clock_stopped by `tools/gen_bias_benches.py`. Both list every npn's collector and emitter for vce_max_v. The ring and front-end block benches (ring_delay, folder_knee, stage_headroom and frontend_ac) are written by `tools/gen_block_benches.py`, which copies their instances of the converter's cells from the top level of spice/slif.spice and sizes their loops over the gain stages and the ladder sink's units by the constants of `tools/gen_input_core.py`. ladder_offset is written by `tools/gen_input_core.py` from the same lines that draw the ladder in spice/input_core.spice.

| bench | what it does |
| --- | --- |
| converter_sine | whole converter with the encoder in Icarus, 128-sample coherent sine of 17 cycles (26.5625 MHz, 0.78 V pp); prints enob, sndr_db, power_mw and vce_max_v |
| converter_ramp | whole converter on a ramp of 0.5 LSB a sample from -0.42 V to +0.42 V (135 samples); prints missing_codes and vce_max_v. The DNL rows hold every code at least 0.5 LSB wide, so the step cannot skip one |
| frontend_dc | DC sweep of the whole converter, its input core, folders, coarse channel and comparators unit by unit, with the clock held (masters tracking), from a balanced input down to -0.6 V and then up to +0.6 V, the rising pass read; transition levels from every comparator's master outputs, so that the comparators' own offsets count (dnl_max_lsb, inl_max_lsb), the same from the ring taps (ring_dnl_max_lsb, ring_inl_max_lsb), codes 1 and 62, coarse thresholds, the decoded code at the middle of codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63, and the code and OVR at eight points beyond full scale (ovr_errors) |
| gain_offset | input core (unit by unit) with its folders, narrow DC sweep at G7's crossing; offset_mv of one stage a mismatch sample |
| folder_offset | one folder unit by unit on the bias cell, its pairs driven by ideal sources at the stage outputs' 2.062 V common mode, each pair swept through its zero with the pairs below it at +0.387 V and those above it at -0.387 V; offset_mv_0 to offset_mv_3 at the stage outputs, and offset_mv of pair 1 |
| comparator_offset | four comparators unit by unit, each on its own 1.4k a side at AVDD - 0.5 V, clock held with CLKP low through the clock buffer; the input at which each master's output crosses zero (offset_mv_0 to offset_mv_3, and offset_mv of the first). The latch's regeneration is not included |
| ladder_offset | the drawn ladder and sink without the tap decoupling, REFT at 1.6375 V through 2 ohm, VBH from the bias cell, operating point; seg_mv_1 to seg_mv_16 and tap_error_mv, the error of LT8 from the midpoint of REFT and LT16 |
| input_core_dc | input core with its folders, DC sweep over +/-420 mV; crossing_error_lsb of the 16 stage crossings from their endpoint line (signoff/input_core.toml, extracted) |
| ring_delay | interpolation ring driven by the folder loads at 4 x 97 MHz; every tap's source resistance and the delay spread of the 16 fine signals |
| folder_knee | folding signal gain, linearity over 37.5 mV of a crossing, and knee |
| stage_headroom | least VCE of the gain-stage inputs, cascodes, tails and folder devices over the range and 10 % over range |
| ladder_dynamic | ladder tap error with a full-scale 97 MHz input |
| frontend_ac | bandwidth and delay of the fine path and of the coarse path |
| comparator | decisions at +/-15 mV, output delay after the sampling edge, currents |
| clock_buffer | clock lines with the 21 comparators as load, DCLK delay and duty |
| bias_loop | loop gain of the VBH and VBL reference loops by Tian's method, broken at the reference bases, with the whole converter on the lines; crossover and margin of each, and phase_margin_deg |
| powerup | whole converter while AVDD, DVDD, IREF and REFT ramp up and down in the orders of the datasheet, clock parked, at most 5 ns a step, each state at full AVDD held 50 ns; vce_max_v overall and for each order |
| clock_stopped | whole converter with each clock pin held at 1.45, 1.6 and 1.75 V in turn, 60 ns a state with 50 ps moves; vce_max_v over the run, VBH in each state and its deviation from the two running phases |
| model | command bench (model/bench.py): block simulations of the front end, clock buffer and comparator at its corner, fitted into the real-number model (model/, doc/model.md), which runs with the encoder in Verilator; prints sndr_db (97 MHz, 4096 samples), enob_nyquist and, at tt, transition_error_lsb against the masters' levels of frontend_dc's own deck on the merged core, which it runs beside the block simulations and no fit reads |
| encoder_tb | command bench (benches/encoder_tb.py, benches/encoder_tb.sv): the model's front end with its nominal parameters drives rtl/encoder.sv through ramps and sines, with single and double bubbles around the ring and across its wrap, bubbles next to the edge, coarse bits shifted up to 7.9 LSB either way, inputs to twice full scale and a reset in the middle of a record; every word is checked against the code of the input at its sampling edge, from the model's own transition levels; prints words_checked and failures |
| encoder_reset | command bench (benches/encoder_reset.sv): the encoder alone in Icarus, RST_N low from time zero while the clock is unknown for 1 ns and then runs, released between clock edges and later pulsed low for 0.8 ns between two edges; every input is unknown until 0.2 ns before the falling edge that takes the first valid word (the one sampled on the second rising edge after the release), and again for the words that the pulse clears. D and OVR are read 0.5 ns after each fall of RST_N and after every rising edge; every word before the first valid one must read 0 with OVR low, and none after it may hold X or Z (42 and 40 words); prints unknown_outputs, the count of bits that break either rule, with bits_not_cleared, bits_unknown and the words read |
| encoder_flow | command bench (flow/run_flow.py): the stock OpenROAD flow on rtl/encoder.sv, then typical power from the routed netlist and parasitics; prints route_violations, setup_slack_ns and hold_slack_ns (the worse of the slow and fast corners), power_mw and area_um2 |
| frontend_noise | input-referred noise of the front end from .noise, an estimate because ngspice has no periodic noise analysis and its devices are silent in transient |

The ring_delay, folder_knee, stage_headroom and frontend_ac benches load the ring taps with the 16 fine comparator cells, and frontend_ac its coarse outputs with the five coarse ones, wired as in the converter, with the clock held low through the clock buffer so that every master latch tracks. Until commit 25d4922 they used an npn pair of the preamp's size on an ideal 100 uA tail in place of each comparator, which presented about 25 fF a tap against the real preamp's 37 fF at 388 MHz, so they read the ring's delays about a third short. ladder_dynamic ends at the folders and the coarse quads.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must make its check fail.

| patch | slip | caught by |
| --- | --- | --- |
| tests/faults/clock_receiver_drop.patch | the upper resistor of the clock receiver's loads, which sets the cascode bases, typed ten times as long | vce_clock (clock_buffer) |
| tests/faults/ring_segment_length.patch | the ring segments typed ten times as long | sndr_model, through the model's fitted tap delays |
| tests/faults/encoder_bubble_term.patch | the bubble correction's third majority term dropped | encoder_bench (encoder_tb) |
| tests/faults/encoder_output_reset.patch | the output register's reset dropped, so D and OVR are registered only on the clock | encoder_reset |
| tests/faults/layout_row_order.patch | one row of every gain stage drawn as the wrong position | LVS (signoff/input_core.toml) |

With the encoder's fault in a scratch copy, encoder_tb reported 1,296 wrong words of 4,887, every one in a record with bubbles.

With the output register's reset dropped, encoder_reset reports unknown_outputs = 11 against 0 on the encoder: D and OVR read X 0.5 ns after time zero and keep the last word through the pulse. The clock runs during reset, so the first rising edge loads D from the cleared stage before it, and no word read on a clock edge shows the fault; only the reads just after RST_N falls do. The earlier form of the test, with known inputs before the release and no read before it, passed on this fault.

## Run time

The whole converter holds 4,672 npn13G2, 3,414 of them in the input core, and 85 MOS devices. In the input core they come in groups that share every net: 48 units a transistor and the 258 shorted dummies, and the folders' pairs and tails, the overrange quads and the comparators' preamps are groups of units too. Every bench that draws no mismatch therefore simulates the extracted core and those three cells with each such group merged into one instance with m = its count (757 npn instances for the converter, against 1,068 before the folder, coarse and comparator cells were merged, tools/unit_cells.py), and frontend_dc keeps every cell unit by unit, because copies made with m share one mismatch draw. gain_offset keeps the core unit by unit and takes the merged folders as its load. The benches integrate by Gear, because with the trapezoidal rule the fast corner stopped at a clock edge (doc/notes/gear-timestep.md). The VCE figures come from peaks that last about 10 ps, 40 ps into every clock edge and every move of a stopped clock's pins, so the converter benches, clock_stopped, comparator and clock_buffer each hold a step pacer: a B source and a 0.1 pF capacitor apart from the circuit, whose charge follows a narrow bump at that point of every edge, so that the step stays near a picosecond there. The converter benches then step by up to 100 ps elsewhere, clock_stopped runs with trtol = 1, and a tighter setting moves no figure by more than 0.4 mV (doc/notes/transient-step-study.md).

### The merged netlist against the units

Both netlists were run at tt on the same converter_sine and converter_ramp decks, and they gave the same codes. The unit runs are ngspice runs of the decks that the whole `.ci/run` of commit 6e944d2 wrote, one thread each, with one to four other runs on the 8 cores. The merged runs are `signoff sim` runs of commit bb8fe5b, one thread each, while 11 to 14 processes shared the 8 cores, which if anything raises their CPU time.

| bench at tt | input core | time points (accepted) | ngspice transient time | whole ngspice process | result |
| --- | --- | --- | --- | --- | --- |
| converter_sine | unit by unit | 29,057 (24,049) | 47.0 min | 50.6 min user CPU | ENOB 5.658, 48.6251 mW, 1.40212 V |
| converter_sine | merged | 29,094 (24,069) | 16.7 min | 16.2 min | ENOB 5.658, the same 128 codes, 48.625 mW, 1.4021 V |
| converter_ramp, 0.4 LSB | unit by unit | 35,186 (29,345) | 54.8 min | 57.8 min user CPU | no missing code |
| converter_ramp, 0.4 LSB | merged | 35,239 (29,385) | 19.4 min | 17.6 min | no missing code, the same 169 codes |
| converter_ramp, 0.5 LSB | merged | 28,789 (23,956) | 13.0 min | | no missing code, 1.4019 V |

The merged netlist takes the transient to 0.36 of its CPU for converter_sine and 0.35 for converter_ramp, and the 0.5 LSB ramp with its 135 samples takes converter_ramp to 0.24 of the unit run. The whole-process figures of the merged runs are sampled from /proc every 3 s and so read up to 3 s low; they lie below ngspice's own transient time, which counts by another clock.

Other levers that were tried:

| lever | result | kept |
| --- | --- | --- |
| ramp of 0.5 LSB a sample (135 samples) in place of 0.4 LSB (169) | 28,789 time points against 35,239, no missing code, every code hit one to seven times | yes |
| power-up holds at full AVDD of 50 ns, stopped-clock states of 60 ns in place of 80 ns | every VCE and VBH figure unchanged to the printed digit at tt, slow and fast; 3.5 and 4 % less CPU at tt, because the operating point's gmin stepping is most of each run | yes |
| starting levels for the 16 ladder taps in converter_sine (operating point and 1 ns) | 2,106 Newton iterations against 2,958, 53 s against 63 s | no: 1 to 2 % of a run, not worth a bench change that would need its codes compared again |
| skipping the direct Newton step (noopiter) in frontend_dc's operating point | 2,470 iterations against 2,471 | no |
| spice3 gmin stepping with 10, 30 or 100 steps, or source stepping alone, in place of ngspice's default | the operating point fails | no |
| frontend_dc's operating point (sample 1 at tt, unit by unit) with every circuit node of its own solved operating point as a .nodeset | still in the direct Newton step after 3 minutes, against 114 s for the whole default operating point, so it was stopped | no |
| the same operating point with gshunt = 1e-12 or 1e-10, itl1 = 1000, or gminfactor = 3 or 100 | 1,813, 1,552, 2,485 (direct Newton runs its 1,000 iterations and fails), 1,584 and 1,669 iterations against 1,585 | no |
| the model bench's four block simulations side by side, then its three or four model runs side by side, each in a folder of its own | 2.5 minutes of the bench's wall time at tt against about 5.5, the same codes file for file | yes |

frontend_dc's operating point is most of each of its 23 runs. Sample 1 at tt took 151 s in ngspice with one other ngspice run on the machine, and its operating point alone took 114 s (1,585 Newton iterations: the direct Newton step stops at once on a singular matrix at a ladder resistor's internal node, dynamic gmin stepping fails, and true gmin stepping converges). None of the tries above shortened it.

Transient tolerances were left as they are; no run with other tolerances was made.

### CI before and after

The whole `.ci/run` of commit 6e944d2, on a clean clone with an empty HOME and shared/ beside it, shared the 8 cores with the scratch runs of this work, so that 11 to 14 processes ran at once for most of it. Its six whole-converter runs were stopped by their 90-minute limit, which is wall time, after 46 to 47 CPU minutes each, so that run gave no converter figure, and it was stopped by hand at 89 minutes. signoff/input_core.toml had passed by then (DRC 50 s, LVS and extraction 307 s, the planted layout fault 536 s). The CPU time of each run below was sampled from /proc every 3 s, and the runs that ended before the sampling started (powerup at tt and slow, and the short block benches) have no figure.

| bench | corner | CPU minutes, 6e944d2 (shared machine) | CPU minutes, 84bd62d | time points, 84bd62d | CPU minutes, 8b469b8 |
| --- | --- | --- | --- | --- | --- |
| converter_sine | tt | stopped at its limit after 46.9 | 14.0 (ngspice: 13.9 transient, 15.3 in all) | 29,070 | 16.0 (ngspice: 17.1 transient, 18.4 in all), 29,070 time points |
| converter_sine | slow | stopped at its limit after 46.1 | 15.1 (15.1, 16.1) | 28,769 | 17.1 (18.3, 19.4), 28,769 |
| converter_sine | fast | stopped at its limit after 46.7 | 14.1 (14.3, 15.3) | 29,452 | 15.9 (17.3, 18.2), 29,452 |
| converter_ramp | tt | stopped at its limit after 46.9 | 13.3 (13.6, 14.3) | 28,748 | 14.9 (16.3, 17.2), 28,748 |
| converter_ramp | slow | stopped at its limit after 46.1 | 14.7 (14.7, 15.7) | 28,691 | 16.1 (17.5, 18.5), 28,691 |
| converter_ramp | fast | stopped at its limit after 46.6 | 14.0 (14.1, 15.0) | 29,292 | 15.9 (17.1, 18.2), 29,292 |
| powerup | tt, slow, fast | fast 8.9 (tt and slow not recorded) | 2.5, 2.4, 2.3 | | 2.7, 2.5, 2.5 |
| bias_loop | tt, slow, fast | 4.2, 3.5, 3.9 | 1.6, 0.9, 1.0 | | 1.6, 0.9, 1.3 |
| clock_stopped | tt, slow, fast | not reached | 1.3, 0.6, 0.8 (fast stops at 120 ns) | | 1.0, 0.4, 0.6 (fast stops at 120 ns) |
| frontend_dc | tt, slow, fast | 3.4, 7.5, 2.6 | 2.6, 6.6, 2.2 | | 2.9, 7.0, 2.5 |
| frontend_dc, unit by unit | 20 samples at tt | samples 1 to 7: 5.6 to 6.5 each; 8 to 15 stopped; 16 to 20 not reached | 74.9 in all, 2.8 to 4.4 each | | 76.1 in all |
| gain_offset, unit by unit | 30 samples at tt | not reached | 13.6 in all, 0.3 to 1.9 each | | 11.2 in all |
| model (its own cpu_s, Icarus included) | tt, slow, fast | not built | 5.2, 5.2, 5.6 | | 6.3, 6.5, 6.3, with the block simulations and the model runs side by side |
| block benches: comparator, clock_buffer, ring_delay, folder_knee, stage_headroom, ladder_dynamic, frontend_ac | every corner and temperature | not reached | about 12 in 33 runs (a run under 3 s reads as none) | | 18.4 in 33 runs, ring_delay 3.4 of them, with the comparator cells on the ring |
| frontend_noise | tt, slow, fast | not built | not built | | 1.2, 0.7, 2.0 |
| encoder_tb (its own cpu_s) | no corner | not built | not built | | 2.5 |

The whole `.ci/run` of commit 84bd62d, on a clean clone with an empty HOME and shared/ beside it, took 3,183 s (53 minutes) of wall time on the same 8-core machine, alone but for two short model runs, and ended with SIGNOFF PASS for input_core and SIGNOFF OPEN for slif, every open item being on the pending list, both planted circuit faults caught, and exit 0. Of that, `make build` took about 6.5 minutes, 5 of them for `signoff extract`, and the converter runs started about 4 minutes later, after signoff's own extraction of the two input-core cells. On a machine 1.5 times slower the same run would take about 80 minutes, inside CI's 120, and every converter run about 23 minutes against its 90-minute limit. CI aims at 30 minutes and still misses it: the 20 unit-by-unit frontend_dc samples (75 CPU minutes, most of it in gmin stepping of the operating point) and the six converter runs (85 CPU minutes) are most of the load.

### CI with the encoder's benches and flow

The whole `.ci/run` of commit c007c18, which held the encoder's benches and flow and the two circuit changes described under Results, took 4,358 s (73 minutes) on a clean clone with an empty HOME, while the design runs of this cut (up to three whole-converter runs and their extractions) shared the 8 cores with it. It ended with SIGNOFF PASS for input_core and SIGNOFF FAIL for slif, because of those circuit changes (frontend_dc at slow past its 20-minute limit, powerup at fast stopped, and the mismatch rows on new draws), which were then taken out. All three planted faults of slif.toml were caught there (clock_receiver_drop by vce_clock, encoder_bubble_term by encoder_bench with 1,296 wrong words, ring_segment_length by sndr_model at 13.8 dB). The new benches take little: in that run encoder_tb printed 156 s of its own CPU with the model's level ramp, and the encoder fault is one more encoder_tb run; in `signoff sim` runs encoder_reset took about a second and encoder_flow 86 s of wall time on two threads. frontend_noise took 63 to 89 s of CPU a corner in `signoff sim` runs, most of it its operating point. It had no row in those two runs, so `signoff run` left it out; it now has a stretch row with no limit (input_noise), which puts it into every run. The converter runs took 15.4 to 17.6 CPU minutes each on the shared machine, against 13.3 to 15.1 in the quieter run of 84bd62d.

The whole `.ci/run` of commit 892a98c, the circuit of 84bd62d with the encoder's benches, flow and fault, took 3,650 s (60.8 minutes) on a clean clone with an empty HOME on the same 8-core machine, with nothing else running. It ended with SIGNOFF PASS for input_core and SIGNOFF OPEN for slif, every failing item being on the pending list, all three planted faults of slif.toml caught, and exit 0, and it gave every figure of the Results table again. It misses the 60 minutes aimed at by 50 s. Against the run of 84bd62d, slif.toml's spec stage grew from 2,205 to 2,379 s and its fault stage from 660 to 937 s; in the fault stage the ring fault's model bench was seen running its fast corner after tt and slow had finished their block simulations, which would account for most of the growth there. On a machine 1.5 times slower the run would take about 90 minutes, inside CI's 120.

### CI with the model's runs side by side

The whole `.ci/run` of commit 0ae61cb, the tree of 892a98c with frontend_noise's stretch row, took 3,910 s (65.2 minutes) on a clean clone with an empty HOME and nothing else running, and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif, every planted fault caught and exit 0. Its spec stage took 2,601 s and its fault stage 996 s. The times of its run folders show three stretches in which cores stood idle:
- signoff starts the benches in the order of their first rows, and prepares the unit-by-unit input core (about 5 minutes) when frontend_dc comes up, starting nothing behind it meanwhile. With the model bench's corners taking about 6 minutes each in the two cores that the converter runs left, that preparation began only as the converter runs ended, and most of the cores stood idle for about 3 minutes.
- frontend_noise and clock_stopped came last in that order, and ran nearly alone for the last 2.5 minutes of the spec stage.
- In the fault stage the ring fault's copy first prepares its input core (about 5 minutes), and its model bench then ran two corners at a time, so its fast corner ran alone after tt and slow. That fault took 16.6 of the stage's minutes.

Commit 25d4922 runs the model bench's four block simulations side by side and then its model runs side by side, each in a folder of its own, and puts the rows of frontend_noise, clock_stopped and ring_delay first among the project's own. The next commit loads the ring benches with the comparator cells, which costs about 6 more CPU minutes (Results). A whole `.ci/run` of 25d4922 shared the machine with two design runs of other work (a load of 10 to 15 on the 8 cores), so its 5,035 s say nothing of its speed; it ended with SIGNOFF OPEN for slif, every planted fault caught and exit 0.

The whole `.ci/run` of commit 8b469b8, on a clean clone with an empty HOME and nothing else running but the 3 s /proc sampler, took 3,411 s (56.9 minutes) and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif with every failing item on the pending list, all three planted faults of slif.toml caught, and exit 0. `make build` and the unit tests took about 6 minutes, the spec stage 2,389 s and the fault stage 672 s. The model bench's corners took 3.6 to 4.0 minutes of wall time in the spec stage and 2.8 to 3.7 in the fault stage, against 5.9 to 6.7 and 5.2 to 6.5 in the run of 0ae61cb, and the unit-by-unit core was ready as the converter runs ended. The converter runs took 15 to 17 CPU minutes each, one to two more than in the run of 84bd62d, because the model's extra processes shared the cores with them. On this machine the whole run took 0.87 of the time of the run of 0ae61cb. On a machine 1.5 times slower it would take about 85 minutes, inside CI's 120. What is left on the critical path is mostly serial: signoff's preparation of the input core before any bench (4.9 minutes), of the unit-by-unit core (6.1 minutes) and of the ring fault's copy (4.6 minutes), `make build`'s own `signoff extract` (about 5 minutes), and the converter runs (17 to 19 minutes of wall time each).

### CI with the step study

The whole `.ci/run` of commit 7a28289, which held the step options of doc/notes/transient-step-study.md and the cascoded clock receiver of doc/notes/clock-driver-margin.md, ran on a clean clone with an empty HOME on an 8-core machine with a 2.0 GHz processor, the slower kind of the two that CI has run on. It took 6,839 s (114 minutes) of wall time and 626.0 CPU minutes (`times` of the job, every process it waited for included), against 611 CPU minutes for commit 8c0a6b5 on another machine of this class. Two full-length converter runs of a step study shared the machine with it at the lowest priority throughout, and 17 more runs at normal priority during the last 16 minutes of its fault stage, so its wall time reads high. `make build` and the tests took 11.8 minutes (the build's own `signoff extract` 10.8), slif.toml's spec stage 4,885 s and its fault stage 1,322 s, and signoff/input_core.toml passed in 807 s beside them.

Each converter run took 31.2 to 33.1 CPU minutes, with 35,500 to 36,700 time points (about 27,000 accepted) against 28,700 to 29,500 in the run of commit 8b469b8, because the pacer adds steps at every clock edge and its bump makes the step control reject more. The 23 frontend_dc runs took 174.6 CPU minutes. The CPU sampler (tools/cpu_sampler.py, every 3 s) read those two from the run folders; in that run it also counted processes outside the job, which it no longer does.

That run ended with SIGNOFF PASS for input_core and SIGNOFF FAIL for slif, so its tree did not land. The cascoded receiver's devices drew new mismatch values for the fixed-seed set, on which sample 9 set OVR wrong beyond full scale (overrange_mismatch), and frontend_ac's operating point at fast failed. Every VCE row passed, all four planted faults were caught (the reset fault among them), and clock_stopped ran to its end at every corner. The receiver was then put back to the landed one (commit 24eba4e), which keeps the draws and the operating points of the run of 8b469b8. The CI of commit f573ec1, which holds that tree, passed in 6,051 s on the machine that ran it.

### CI with the smaller receiver swing and the model in Verilator

The whole `.ci/run` of commit fe264c9 (the clock receiver's 0.25 V swing under a 1.67k drop, frontend_dc started from the ladder taps alone, and the model in Verilator) ran on a clean clone with an empty HOME on the same slower kind of machine, with nothing else running on it. It took 6,051 s (101 minutes) of wall time and 521.5 CPU minutes, against 626.0 for commit 7a28289 on this kind of machine. `make build` and the tests took 11.5 minutes, slif.toml's spec stage 4,440 s (4,885 before) and its fault stage 913 s (1,322 before), and signoff/input_core.toml passed beside them. The 23 frontend_dc runs took 94.4 CPU minutes (174.6 before), the model bench's block simulations 12.3 CPU minutes over the three corners, and each converter run took 33.1 to 35.2 CPU minutes. The sampler of that run did not count the model's Verilator builds and runs, which doc/notes/model-verilator.md puts at about 31 s of CPU a corner.

That run ended with SIGNOFF PASS for input_core and SIGNOFF FAIL for slif, because frontend_dc's operating point at slow failed with the taps alone, so dnl, inl and overrange had no figure there. Every other row passed or failed as signoff/pending lists it, every VCE row with at least 37 mV of margin (clock_stopped 1.462 V at slow), the converter benches gave the codes of the landed cell, and all four planted faults were caught. On the new receiver frontend_dc then lost its operating point at fast with one node a slave, and in mismatch sample 8 with both sides, so no set of starting levels was found that holds every run (doc/notes/clock-receiver-swing.md). The receiver and the benches were put back to those of commit f573ec1, with the model in Verilator kept (commit 69b060b), and its CI passed in 4,903 s on the machine that ran it. The receiver is now landed again, with the clock buffer's held levels among frontend_dc's starting levels (doc/notes/frontend-dc-operating-point.md).

### CI with the clock buffer's held levels in frontend_dc

The whole `.ci/run` of commit aea8c20 (the 0.25 V receiver swing under the 1.67k drop, frontend_dc started from the clock buffer's held levels and the ladder taps with no slave state, and the model bench's agreement taken against frontend_dc's own deck) ran on a clean clone with an empty HOME on an 8-core machine with a 2.0 GHz processor, with nothing else running on it. It took 4,252 s (70.9 minutes) of wall time and 408.3 CPU minutes, and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif with every failing item on the pending list, all four planted faults caught, and exit 0. `make build` and the tests took about 9 minutes, slif.toml's spec stage 3,229 s and its fault stage 595 s, and signoff/input_core.toml passed beside them.

By the sampler, the 23 frontend_dc runs took 83.6 CPU minutes and the six converter runs 26.3 to 27.4 each, against 94.5 and 33.1 to 35.2 in the run of commit fe264c9. The converter decks are the same in both runs, so the machine ran this one about 1.27 times faster, and frontend_dc's runs cost about 107 of that run's CPU minutes, as the hand runs of doc/notes/frontend-dc-operating-point.md measured (107.5). CI still misses its 60 minutes: on the slower machine of the run of fe264c9 this run would take about 90 minutes. The serial part alone, `make build` with its own `signoff extract`, signoff's preparation of the two input-core cells before the benches that need them, and the ring fault's copy at the end, takes about 30 minutes there, and the spec stage is bound by its CPU minutes over the eight cores.

The whole `.ci/run` of commit bfb6cb9, which adds `make mismatch_long` and changes no circuit or bench, gave every figure of the run of aea8c20 again, with the same verdicts and exit 0. For its first 45 minutes it shared the machine with the long mismatch run of doc/notes/mismatch-long.md, so its 6,668 s and 502.6 CPU minutes do not measure its cost.

### CI with the redraw

The redraw adds devices to every bench (4,672 npn against 4,331), so the folder, coarse and comparator cells are now merged like the input core wherever no mismatch is drawn (757 npn instances in the converter against 1,068). Every figure in the tables above is from the whole `.ci/run` of commit 067fe95 on a clean clone with an empty HOME, on an 8-core machine with a 2.45 GHz processor. On that machine the converter_sine deck of commit 8085171 took 13.9 CPU minutes at tt (user and system time of ngspice alone, run by hand in a copy of its run folder), against 26.3 to 27.4 CPU minutes for the same commit's converter runs in its CI run, so the machine is about 1.93 times as fast as that one.

| run | wall time | CPU minutes (this job) | converter runs, CPU minutes each | frontend_dc, 23 runs | verdicts |
| --- | --- | --- | --- | --- | --- |
| 067fe95, beside the long mismatch run at nice 15 and other design runs | 2,374 s | 216.5 | 11.5 to 12.2 | 55.6 | SIGNOFF PASS input_core, SIGNOFF OPEN slif, 4 of 4 and 1 of 1 planted faults caught, exit 0 |
| 3e02a31 (the same circuit and benches, later documents only), alone on the machine | 2,274 s | 212.0 | 10.4 to 12.0 | 54.9 | the same verdicts and every figure of values.csv the same, exit 0 |
| 5acc049 (the same circuit and benches, a generator tidied and documents), beside nine step-check runs at nice 19 | 2,518 s | 234.6 | 11.9 to 12.9 | 64.1 | the same verdicts and every figure of values.csv the same, exit 0 |

By the sampler the six converter runs took 70.4 CPU minutes, frontend_dc 55.6, gain_offset's 30 samples 13.7, the planted faults' runs 5.9, powerup 5.4 and the model bench 5.3. slif.toml's spec stage took 1,791 s and its fault stage 316 s, and signoff/input_core.toml passed beside them. Each converter run costs less than on the tree before the redraw, although the converter has 8 % more npn, because the merged comparators take 126 instances out of the 21 preamps. Scaled by 1.93, the run of 067fe95 is about 76 minutes and 418 CPU minutes on the machine of the CI run of 8085171, and its wall time reads high, because other runs shared the machine. The run of 3e02a31, with nothing else running, is about 73 minutes and 409 CPU minutes scaled, within 80 minutes and 440 CPU minutes. Its spec stage took 1,662 s and its fault stage 358 s, and the sampler gave 66.6 CPU minutes for the six converter runs, 54.9 for frontend_dc, 14.1 for gain_offset, 7.1 for the planted faults' runs, 5.8 for clock_stopped's nine runs and 4.4 for the model bench. The run of 5acc049 shared the machine with nine ngspice runs of the step check (doc/notes/transient-step-study.md) at nice 19, which slowed its own runs, so its 2,518 s and 234.6 CPU minutes, about 81 minutes and 453 CPU minutes scaled, read over the budget and do not measure the tree's cost, which the run of 3e02a31 measures. By its sampler the six converter runs took 74.4 CPU minutes, frontend_dc 64.1, gain_offset 14.0, the planted faults' runs 7.5, clock_stopped 6.1, the model bench 4.9 and powerup 4.7. What is left on the critical path is serial: `make build` with its own `signoff extract` (about 6.5 minutes here), signoff's preparation of the two input-core cells before the benches that need them, and the ring fault's copy at the end of the fault stage.
