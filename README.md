# SLIF

SLIF is a 6-bit, 200 MS/s folding and interpolating ADC hard macro for the IF sampling path of a radio receiver on IHP SG13G2. Its front end follows the 1997 bipolar folding converter of Compiet ("Design of a low power 100MHz, 8-bit, bipolar, folding Analog-to-Digital Converter", chapters 6 to 8) on npn13G2 devices. The full scale is 0.8 V peak-to-peak differential, so one LSB is 12.5 mV, and the output is offset binary. There is no track-and-hold, and the 21 master-slave npn comparators sample the preprocessed signals on the rising edge of the clock.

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

Every figure below is from the whole `.ci/run` of commit 442aef0 on a clean clone, each bench once a corner and the mismatch samples at tt, and the run of commit 5ca5609, whose frontend_dc and gain_offset leave out 442aef0's itl2 option, gave every one of them again ([CI runs and run-time levers](doc/notes/ci-history.md), CI with the redrawn front end). Its front end is the redraw of that note: the input core with the 0.20 V common-mode drop and 60.1 pF of tap decoupling, VCAS from REFT, and the folder tails on rsil. The netlist column says what each figure was simulated on. "Extracted core" means the drawn input core's extraction (`signoff extract`, Magic, wiring capacitance only) with self-heating on, and the other cells as schematics with estimated wire loads. "Schematic" means schematics alone, and "model" the real-number model, fitted at each corner to block simulations of the same netlists ([model](doc/model.md)). Note that signoff's own table.md and values.csv label every figure of this configuration "schematic", including those of the benches that simulate the extraction, so you should take the netlist from this table or from the testbench table of the datasheet. Every limit is the specification's, and rows marked "design target" or "own row" are the project's own.

| figure | netlist | limit | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| ENOB, 26.5625 MHz, 128 samples (converter_sine) | extracted core | 5.3 at tt, 5.0 at every corner | 6.01 | 5.75 | 5.84 |
| SNDR (converter_sine) | extracted core | | 37.93 dB | 36.36 dB | 36.92 dB |
| power, AVDD, DVDD, REFT and IREF (converter_sine) | extracted core | 60 mW at tt, 35 mW (stretch) | 48.3 mW, stretch missed | 41.0 mW | 57.0 mW |
| total power, converter and routed encoder | extracted core and routed encoder | 60 mW at tt | 50.71 mW | | |
| highest npn VCE (converter_sine) | extracted core | 1.5 V | 1.33 V | 1.32 V | 1.47 V |
| highest npn VCE, full-scale sine at 98.4375 MHz from a quiet input (converter_overload) | extracted core | 1.5 V | 1.33 V | 1.32 V | 1.460 V |
| highest npn VCE, twice full scale at 98.4375 MHz (converter_overload) | extracted core | 1.5 V | 1.20 V | 1.32 V | 1.462 V |
| highest npn VCE, twice full scale at 26.5625 MHz (converter_overload) | extracted core | 1.5 V | 1.21 V | 1.32 V | 1.436 V |
| the same, -20 and 85 C (converter_overload) | extracted core | 1.5 V | 1.365 V (-20 C) | 1.14 V (85 C) | 1.420 V (-20 C) |
| D or OVR wrong beyond +/-450 mV, OVR within +/-350 mV (converter_overload) | extracted core | 0 (own row) | 0 | 0 | 0 |
| missing codes, 0.5 LSB ramp (converter_ramp) | extracted core | 0 | 0 | 0 | 0 |
| highest npn VCE (converter_ramp) | extracted core | 1.5 V | 1.22 V | 1.31 V | 1.44 V |
| SNDR, 97.02 MHz, 4096 samples (model) | model | 32 dB at every corner | 34.59 dB | 33.72 dB | 36.07 dB |
| SNDR, 97.02 MHz, worst of 20 seeded draws of mismatch and noise (model) | model | 32 dB at slow (design target) | | 32.92 dB | |
| ENOB, 99.95 MHz, 4096 samples (model) | model | 5.6 (stretch) | 5.43, missed | 5.28, missed | 5.69 |
| model transition levels against the levels at the masters of frontend_dc's deck (model) | model against extracted core | 0.2 LSB at tt | 0.060 LSB | | |
| peak DNL, levels at the comparators (frontend_dc) | extracted core | 0.5 LSB | 0.14 LSB | 0.22 LSB | 0.23 LSB |
| peak INL, endpoint (frontend_dc) | extracted core | 0.6 LSB; 0.30 LSB at every corner (design target) | 0.16 LSB | 0.36 LSB, target missed | 0.37 LSB, target missed |
| peak DNL over 20 mismatch samples (frontend_dc) | extracted core | 0.5 LSB | 0.42 LSB (sample 6) | | |
| peak INL over 20 mismatch samples (frontend_dc) | extracted core | 0.6 LSB | 0.48 LSB (sample 15), 0.26 to 0.47 in the other 19 | | |
| D and OVR wrong at eight points beyond full scale (frontend_dc) | extracted core | 0 | 0, and 0 in each of 20 samples | 0 | 0 |
| gain-stage offset sigma, 30 mismatch samples (gain_offset) | extracted core | 1.0 mV | 0.85 mV | | |
| folder offset sigma at the stage outputs, second crossing, 20 samples (folder_offset) | schematic | none (own row) | 1.73 mV | | |
| comparator offset sigma at the tracking master, 20 samples (comparator_offset) | schematic | none (own row) | 2.83 mV | | |
| ladder middle-tap error sigma, 20 samples (ladder_offset) | schematic | none (own row) | 0.168 mV | | |
| bias loop phase margin, least of VBH and VBL (bias_loop) | extracted core | 45 deg | 76.8 deg | 79.5 deg | 73.8 deg |
| highest npn VCE at power-up and power-down (powerup) | extracted core | 1.5 V | 1.36 V | 1.46 V | 1.44 V |
| highest npn VCE with the clock stopped or parked (clock_stopped) | extracted core | 1.5 V (own row) | 1.25 V | 1.31 V | 1.44 V |
| highest npn VCE with the clock stopped or parked, -20 and 85 C (clock_stopped) | extracted core | 1.5 V (own row) | 1.32 V | 1.31 V | 1.44 V |
| VBH with the clock stopped or parked, at the corner and at -20 and 85 C (clock_stopped) | extracted core | 3.5 mV (own row) | 0.001 mV | 0.001 mV | 0 mV |
| comparator wrong decisions at +/-15 mV (comparator) | schematic | 0 | 0 | 0 | 0 |
| comparator delay after the sampling edge (comparator) | schematic | 1.0 ns | 0.67 ns | 0.76 ns | 0.61 ns |
| highest npn VCE of the comparator (comparator) | schematic | 1.5 V | 1.20 V | 1.28 V | 1.34 V |
| highest npn VCE of the clock buffer, -20 and 85 C (clock_buffer) | schematic | 1.5 V (own row) | 1.28 V | 1.29 V | 1.41 V |
| highest npn VCE of the front end at DC, -20 and 85 C (stage_headroom) | extracted core | 1.5 V (own row) | 1.22 V | 1.03 V | 1.42 V |
| least gain-stage input VCE at the corner (stage_headroom) | extracted core | 0.4 V (design target) | 0.59 V | 0.442 V | 0.74 V |
| least gain-stage input VCE, -20 and 85 C (stage_headroom) | extracted core | 0.4 V (design target) | 0.58 V | 0.412 V (85 C) | 0.74 V |
| ring delay spread at 4 x 97 MHz (ring_delay) | schematic | 10 ps (design target) | 2.4 ps | 3.9 ps | 1.4 ps |
| folding signal linearity over 37.5 mV (folder_knee) | extracted core | 2 % (design target) | 6.98 %, missed | 9.99 %, missed | 4.94 %, missed |
| folding signal knee (folder_knee) | extracted core | 50 mV (design target) | 62.2 mV, missed | 60.7 mV, missed | 64.2 mV, missed |
| dynamic ladder tap error, 97 MHz full scale (ladder_dynamic) | extracted core | 0.15 LSB (design target) | 0.127 LSB | 0.135 LSB | 0.126 LSB |
| front-end bandwidth (frontend_ac) | extracted core | 1.2 GHz (design target) | 0.34 GHz, missed | 0.30 GHz, missed | 0.38 GHz, missed |
| coarse lead over the fine path (frontend_ac) | extracted core | 200 ps (design target) | 28 ps | 21 ps | 51 ps |
| encoder words wrong, 4,951 checked (encoder_tb) | RTL behind the model's nominal front end | 0 | 0 | | |
| largest code error, one wrong fine comparator at any code (encoder_tb) | RTL | 1 code (own row) | 1 | | |
| largest code error, two adjacent wrong fine comparators at any code (encoder_tb) | RTL | 3 codes (own row) | 3 | | |
| D or OVR not cleared in reset, or unknown after the first valid word (encoder_reset) | RTL in Icarus | 0 | 0 | | |
| routing violations (encoder_flow) | routed encoder | 0 | 0 | | |
| setup and hold slack, worse of the slow and fast Liberty corners, 5 % derate (encoder_flow) | routed encoder | 0 ns | 0.94 ns and 0.13 ns | | |
| encoder power, typical Liberty, half the inputs toggling a cycle (encoder_flow) | routed encoder | none | 2.38 mW | | |
| input-referred noise, 1 to 100 MHz (frontend_noise) | extracted core, .noise estimate | none | 62.0 uV rms | 54.1 uV rms | 72.2 uV rms |

The converter_overload rows are from the whole `.ci/run` of commit a8264c2 (Run time), not from the CI run named above, and the hand runs of its deck on commit d3c6d78 gave the same figures (extracted core). With them every npn stays at 1.462 V at most (a folder pair-3 tail at 2.7 V and 85 C) under a full-scale sine near Nyquist and twice full scale at 26.5625 and 98.4375 MHz, and D and OVR are right at every point. That is the third recorded fix ([VCE beyond full scale](doc/notes/vce-beyond-full-scale.md)): a VCAS limiter above about 2.4 V whose 1.0 V shift sinks through an NMOS mirror, Nx=4 folder tail units and keep-alive bleeders in the overrange quads. The first two attempts were not landed: the first broke other decks' operating points, and the second, with an npn shift sink, took powerup's VCE to 1.598 V at slow and lost bias_loop's operating point at tt in its CI run (commit bb37225).

The OVR thresholds follow the ladder's span, and over CI's 20 samples they lie between -405.8 and -397.1 mV and between +396.0 and +409.4 mV, so sample 18 passes the +410 mV point by 0.6 mV. At tt the span moves by +3.0 % at -20 C and -3.7 % at 85 C, which puts OVR wrong beyond full scale at tt at both ends of the temperature range, while at the slow and fast corners process and temperature cancel ([span over temperature](doc/notes/span-temperature.md)).

CI's 20 samples at slow and fast (the commands of `make mismatch_slow` and `make mismatch_fast` on commit d3c6d78, whose VCE fix moved every draw) miss their long rows: at slow 2 of the 19 samples with figures exceed 0.6 LSB of INL (worst 0.630, DNL 0.493 LSB at worst) and sample 20 lost its operating point, and at fast 8 exceed 0.6 LSB of INL (worst 0.867) and 3 exceed 0.5 LSB of DNL (worst 0.556). On commit aaf31d6's draws the slow set met every limit (INL 0.501 LSB at worst) ([mismatch at slow and fast](doc/notes/inl-mismatch-fast.md)).

The [datasheet](doc/datasheet.md) holds the same table with the ports, timing, power-up rules, curves, cells, testbenches and planted faults, and it explains the mismatch rows and the front end's bandwidth. `signoff/pending` lists every open item with its reason.

![DNL and INL at tt](doc/dnl_inl.png)

![Output spectrum on transistors](doc/spectrum.png)

Both plots are from the same CI run of commit 442aef0, with the extracted core. The DNL and INL come from frontend_dc's DC sweep at tt with the model bench's levels beside them, and the spectrum is converter_sine's at each corner. `make plots RUN="..."` draws them, and the model's 97 MHz spectrum ([model_spectrum.png](doc/model_spectrum.png)), from the run folders that a whole `signoff run signoff/slif.toml` leaves in build/signoff/slif/spec. The design review is [doc/design_review.rst](doc/design_review.rst), and each design failure met so far has a note under doc/notes/.

## Layout

![input core layout](doc/layout.png)

The input core, 639.5 um by 574.2 um (0.367 mm2), is drawn by `layout/input_core.py` from the kit's PCells. The even gain stages are placed left of the ladder and the odd stages right of it, with the four positions of every quad in common-centroid rows ([input core layout](doc/layout.md)). In `signoff run signoff/input_core.toml` of the whole CI run of commit 442aef0 it has no DRC violation, LVS matches 3,356 devices and 56 ports, and the planted layout fault (one row of every stage drawn as the wrong position) is caught by LVS. The largest distance of a stage crossing from the endpoint line, on the extracted netlist with self-heating on, is 0.0034, 0.0043 and 0.0023 LSB at tt, slow and fast (input_core_dc, extracted, against 0.15 LSB).

![encoder layout](doc/encoder_layout.png)

The encoder is routed by the kit's stock OpenROAD flow at 200 MHz and timed at the slow and fast Liberty corners with a 5 % derate. `make flow` runs `flow/run_flow.py` with `flow/config.mk` and `flow/constraint.sdc` and writes its outputs to build/flow/. The die is 141.60 um by 141.60 um with the platform's power ring, and its 374 cells (51 flip-flops) take 5,218 um2 of the 10,827 um2 core (`make flow` on the encoder of this tree, which also made the picture). `make flow_png` draws the picture from the routed GDS.

## Running it

You need the tools of the project's machine image:

- ngspice 45 with d_cosim, and Icarus Verilog
- Verilator 5, for the real-number model
- KLayout 0.30, for the input core's layout
- OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, for the encoder's flow
- GNU make, and Python 3 with numpy (and matplotlib for `make plots`)
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- `signoff`, the sign-off command that judges every figure against the specification

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Set up and build. This installs pytest if it is missing, regenerates the generated netlists and benches, compiles the encoder for d_cosim, writes the input core's GDS, and extracts it with `signoff extract` into the netlist with merged parallel units that most benches simulate. It takes about 5 minutes.

    python3 -m pip install pytest && make build

Run the main job, every bench at the typical, slow and fast corners and the mismatch sets:

    signoff run signoff/slif.toml

The drawn input core has a configuration of its own, `signoff run signoff/input_core.toml`, which runs DRC, LVS, extraction, its DC row on the extracted netlist and the planted layout fault. SLIF8 has one too, `signoff run signoff/slif8.toml`, and its long records run with `make slif8_long`.

Run the tests of the measurement code:

    make test

`bash .ci/run` does all of this as CI does, with the three configurations side by side, and prints `signoff/pending` and its own wall time.

## Make targets

The targets from `make mismatch_long` down are not part of CI, and their results are recorded in the documents they name.

| target | what it runs | record |
| --- | --- | --- |
| `make build` | `make netlists`, `make cosim`, `make layout` and `make merged`: the generated netlists and benches, the encoders for d_cosim, the input core's GDS and its merged extraction | |
| `make test` | the tests of the measurement code (pytest) | |
| `make signoff` | `make build`, then `signoff run signoff/slif.toml` | |
| `make cosim_smoke` | the encoder through ngspice's d_cosim (benches/encoder_smoke.spice) | |
| `make layout_png` | the picture of the input core | doc/layout.png |
| `make flow`, `make flow_png` | the encoder's routed flow in build/flow/, and its picture | doc/encoder_layout.png |
| `make plots RUN="..."` | the datasheet's curves from the run folders of a whole `signoff run` | doc/*.png |
| `make mismatch_long` | frontend_dc and gain_offset on 100 mismatch samples at tt drawn with another seed (`MISMATCH_SEED`, 1009 unless set), in build/mismatch_long. `tools/mismatch_long.py` prints the spread of peak DNL, INL and offset and the samples over a limit, and exits with status 1 if a sample has no figure | [long mismatch run](doc/notes/mismatch-long.md) |
| `make mismatch_slow`, `make mismatch_fast` | frontend_dc on CI's 20 fixed-seed mismatch samples at slow or fast (`MISMATCH_CORNER_JOBS` at a time, 4 unless set), in build/mismatch_slow or build/mismatch_fast, judged by the rows of signoff/long/slif_long.toml, and summarised by `tools/mismatch_long.py` | [INL under mismatch at slow and fast](doc/notes/inl-mismatch-fast.md) |
| `make model_mismatch` | the model on 200 seeded draws of mismatch and noise at every corner: 97 MHz SNDR, peak DNL and INL | [model](doc/model.md), doc/model_mismatch.csv |
| `make model_sweep` | the model's SNDR over folder gain and linear range under the headroom limit, with mismatch and noise | [model](doc/model.md), doc/model_sweep.csv and .png |
| `make model_linearity` | the model's ramp histogram and SNDR from 10 to 100 MHz | [model](doc/model.md) |
| `make slif8_long` | SLIF8's long parts below, from signoff/long/slif8_long.toml | [SLIF8](doc/slif8.md) |
| `make slif8_records` | SLIF8's 128-sample sine and ramp over all codes at every corner, in overlapping segments side by side (`SEGMENT_WORKERS`, 4 unless set) | [SLIF8](doc/slif8.md) |
| `make slif8_points` | SLIF8's bias loops at slow and fast, power-up and the stopped clock at every corner's supply and both temperature ends | [SLIF8](doc/slif8.md) |
| `make slif8_mismatch` | SLIF8's gain8_offset, ladder8_offset and fold8_offset, and frontend8_dc_units on the 20-sample set, at tt (`MISMATCH_JOBS`, 4 unless set) | [SLIF8](doc/slif8.md) |
| `make slif8_fast` | SLIF8's 32-sample sine at 93.75 MHz at tt | [budget](doc/slif8-budget.md) |
| `make slif8_budget` | the Monte Carlo of SLIF8's matching budget, in seconds | [budget](doc/slif8-budget.md) |
| `make slif8_join` | SLIF8's 128-sample sine run whole at tt, and `tools/join_check.py` against the joined record (0.02 bit allowed, status 1 beyond) | [SLIF8](doc/slif8.md) |

## SLIF8

SLIF8 is the 8-bit, 200 MS/s member of SLIF, on the same ports, supplies, clock and full scale, with a cascaded folder and D[7:0]. Its cells are sized to the [matching and speed budget](doc/slif8-budget.md), and its results in CI and in the long records and its benches are in [SLIF8](doc/slif8.md).

## Run time

The table gives each bench's CPU minutes at each corner in the whole `.ci/run` of commit a8264c2 on a clean clone with an empty HOME and shared/ beside it, on an 8-core machine with a 2.0 GHz processor. The three configurations ran side by side, SLIF8's on two cores (`signoff run -j 2`). `tools/cpu_sampler.py` samples the job's simulator processes every 3 s (a run under 3 s reads as none), and `tools/runtime_table.py` adds them up by bench and corner. "Other runs" are the mismatch samples and the temperature points.

| configuration | bench | tt | slow | fast | other runs | all |
| --- | --- | --- | --- | --- | --- | --- |
| slif | frontend_dc | 4.6 | 6.4 | 4.9 | 89.7 in 20 | 105.6 |
| slif | converter_sine | 24.3 | 25.5 | 23.6 |  | 73.4 |
| slif | converter_ramp | 24.2 | 24.5 | 23.6 |  | 72.3 |
| slif | converter_overload | 6.0 | 6.6 | 5.8 | 35.4 in 6 | 53.8 |
| slif8 | stage8_headroom | 19.7 | 5.6 | 1.5 | 2.8 in 1 | 29.6 |
| slif | clock_stopped | 3.5 | 3.2 | 2.9 | 18.9 in 6 | 28.5 |
| slif8 | frontend8_dc | 4.2 | 13.8 | 6.1 |  | 24.1 |
| outside the benches | preparation, layout checks, flow and tests |  |  |  | 21.8 in 16 | 21.8 |
| slif8 | converter8_short | 20.0 |  |  |  | 20.0 |
| slif | gain_offset |  |  |  | 20.0 in 30 | 20.0 |
| slif | powerup | 3.4 | 3.3 | 3.4 |  | 10.1 |
| slif | model | 3.5 | 3.3 | 3.2 |  | 10.0 |
| slif | clock_buffer | 1.1 | 1.0 | 1.4 | 6.5 in 6 | 10.0 |
| slif, fault ring_segment_length | model | 2.6 | 2.7 | 2.7 |  | 8.0 |
| slif8 | comparator8 | 2.4 | 2.4 | 2.9 |  | 7.7 |
| slif8 | bias8_loop | 7.3 |  |  |  | 7.3 |
| slif | frontend_noise | 2.6 | 1.6 | 2.9 |  | 7.1 |
| slif8 | powerup8 | 6.8 |  |  |  | 6.8 |
| slif | bias_loop | 1.8 | 1.7 | 3.0 |  | 6.5 |
| slif | stage_headroom | 0.4 | 0.8 | 0.4 | 3.6 in 6 | 5.2 |
| slif | ring_delay | 1.3 | 1.0 | 2.6 |  | 4.9 |
| input_core | input_core_dc | 1.3 | 1.5 | 1.4 |  | 4.2 |
| slif | frontend_ac | 1.3 | 0.9 | 1.9 |  | 4.1 |
| slif8 | comparator8_offset |  |  |  | 4.1 in 30 | 4.1 |
| slif8 | clock8_stopped | 3.8 |  |  |  | 3.8 |
| slif | comparator | 1.2 | 1.1 | 1.3 |  | 3.6 |
| slif, fault clock_receiver_drop | clock_buffer | 1.2 | 1.0 | 1.0 |  | 3.2 |
| slif8 | frontend8_ac | 0.7 | 0.5 | 0.8 |  | 2.0 |
| slif | folder_offset |  |  |  | 1.9 in 20 | 1.9 |
| slif8 | ladder8_dynamic | 0.6 | 0.6 | 0.7 |  | 1.9 |
| slif | folder_knee | 0.5 | 0.7 | 0.3 |  | 1.5 |
| slif | ladder_dynamic | 0.4 | 0.4 | 0.4 |  | 1.2 |
| slif8 | combiner8_dc | 0.3 | 0.4 | 0.3 |  | 1.0 |
| slif | comparator_offset |  |  |  | 1.0 in 20 | 1.0 |
| slif8 | ring8_delay | 0.2 | 0.2 | 0.2 |  | 0.6 |
| slif, fault encoder_f4_single_bit | encoder_tb | 0.3 |  |  |  | 0.3 |
| slif, fault encoder_bubble_term | encoder_tb | 0.3 |  |  |  | 0.3 |
| slif | encoder_tb | 0.2 |  |  |  | 0.2 |
| slif8 | comparator8_input | 0.0 |  |  |  | 0.0 |
| slif | ladder_offset |  |  |  | 0.0 in 2 | 0.0 |

567.6 CPU minutes sampled in all

The run took 6,127 s of wall time and 634.8 CPU minutes (`times` of the job), SLIF8's runs 108.9 CPU minutes of them by the sampler, and ended with SIGNOFF PASS for input_core and SIGNOFF OPEN for slif and slif8 with only pending items failing, exit 0. A frontend_dc run at tt beside it shared the machine for its first 7 minutes, while the job was building. The budget, 85 minutes and 490 CPU minutes with SLIF8's share at most 60, is stated for a machine on which commit 8085171's converter runs take 26 to 28 CPU minutes; on this machine that commit's converter_sine deck took 27.9 CPU minutes at tt, so the ratio is about 1.0 and the figures stand unscaled: 102 minutes and 635 CPU minutes, over both, with SLIF8's share at 109 against 60. The run of commit 512ef41, before converter_overload and the slower machine, took 2,961 s and 300.8 CPU minutes on a machine 1.93 times as fast, about 95 minutes and 580 CPU minutes scaled. Earlier runs and the levers: [CI runs and run-time levers](doc/notes/ci-history.md).
