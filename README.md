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

Every figure below is from the whole `.ci/run` of commit d8fa2b7 on a clean clone with an empty HOME, each bench once a corner and at the temperature points of its rows, and the mismatch samples at tt, read from that run's values.csv and its run folders' logs (Run time), except where a row says otherwise. Its circuit is commit 8667e14's with the input core's ladder redrawn against the span's process and temperature laws: each 12.5 ohm segment is four parallel rppd strips 28 um wide, so its contacts carry 5 % of it, and the 20 ladder sinks are Nx=2 units over 3.70k ([span over temperature](doc/notes/span-temperature.md)). Commit 8667e14's circuit is commit 78a3e09's with a 108k keep-alive resistor on each of the four inner coarse quads' collector nodes ([coarse quads' collector nodes](doc/notes/coarse-quad-keep-alive.md)): the redrawn input core with the 0.20 V common-mode drop, keep-alive resistors on every gain stage's collector nodes and 63.5 pF of tap decoupling, VCAS from REFT with a limiter above about 2.4 V, the folder tails on rsil as Nx=4 units, and 30 uA keep-alive bleeders in the overrange quads. The redrawn ladder's strips and sinks are new instances, so CI's fixed-seed mismatch set is a new draw on these cells. The netlist column says what each figure was simulated on. "Extracted core" means the drawn input core's extraction (`signoff extract`, Magic, wiring capacitance only) with self-heating on, and the other cells as schematics with estimated wire loads. "Schematic" means schematics alone, and "model" the real-number model, fitted at each corner to block simulations of the same netlists ([model](doc/model.md)). Note that signoff's own table.md and values.csv label every figure of this configuration "schematic", including those of the benches that simulate the extraction, so you should take the netlist from this table or from the testbench table of the datasheet. Every limit is the specification's, and rows marked "design target" or "own row" are the project's own.

| figure | netlist | limit | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| ENOB, 26.5625 MHz, 128 samples (converter_sine) | extracted core | 5.3 at tt, 5.0 at every corner | 5.974 | 5.734 | 5.696 |
| SNDR (converter_sine) | extracted core | | 37.72 dB | 36.28 dB | 36.05 dB |
| power, AVDD, DVDD, REFT and IREF (converter_sine) | extracted core | 60 mW at tt, 35 mW (stretch) | 50.76 mW, stretch missed | 42.51 mW | 61.09 mW |
| total power, converter and routed encoder | extracted core and routed encoder | 60 mW at tt | 53.15 mW | | |
| highest npn VCE (converter_sine) | extracted core | 1.5 V | 1.232 V | 1.313 V | 1.393 V |
| highest npn VCE, full-scale sine at 98.4375 MHz from a quiet input (converter_overload) | extracted core | 1.5 V | 1.238 V | 1.325 V | 1.404 V |
| highest npn VCE, twice full scale at 98.4375 MHz (converter_overload) | extracted core | 1.5 V | 1.245 V | 1.323 V | 1.437 V |
| highest npn VCE, twice full scale at 26.5625 MHz (converter_overload) | extracted core | 1.5 V | 1.232 V | 1.313 V | 1.437 V |
| the same, -20 and 85 C (converter_overload) | extracted core | 1.5 V | 1.339 V (-20 C) | 1.170 V (85 C) | 1.360 V (-20 C) |
| D or OVR wrong beyond +/-450 mV, OVR within +/-350 mV (converter_overload) | extracted core | 0 (own row) | 0 | 0 | 0 |
| highest npn VCE, 100 ps step from twice full scale held at DC, rising and falling (converter_square, converter_step) | extracted core | 1.5 V | 1.314 V | 1.366 V | 1.465 V |
| highest npn VCE, square wave of twice full scale at 26.5625 MHz with 100 ps edges (converter_square) | extracted core | 1.5 V | 1.318 V | 1.370 V | 1.466 V |
| highest npn VCE, twice and 1.5 times full scale at 98.4375 MHz from the negative peak (converter_step) | extracted core | 1.5 V | 1.239 V | 1.330 V | 1.436 V |
| highest npn VCE of converter_square's and converter_step's parts, -20 and 85 C | extracted core | 1.5 V | 1.371 V (-20 C) | 1.246 V (85 C) | 1.387 V (-20 C) |
| highest npn VCE, 100 ps step from -0.8 V held at DC to +0.6 V and from +0.8 V to -0.6 V (converter_square, converter_step) | extracted core | 1.5 V | 1.285 V | 1.334 V | 1.470 V |
| the same, -20 and 85 C | extracted core | 1.5 V | 1.342 V (-20 C) | 1.210 V (85 C) | 1.368 V (-20 C) |
| highest npn VCE of converter_square's and converter_step's parts with the input common mode 50 mV down and 5 mV up, 2.7 V at 85 and -20 C | extracted core | 1.5 V | | | 1.479 V (85 C), 50 mV down |
| D or OVR wrong beyond +/-450 mV or OVR within +/-350 mV (converter_square, converter_step) | extracted core | 0 (own row) | 0 | 0 | 0 |
| missing codes, 0.5 LSB ramp (converter_ramp) | extracted core | 0 | 0 | 0 | 0 |
| highest npn VCE (converter_ramp) | extracted core | 1.5 V | 1.230 V | 1.303 V | 1.387 V |
| SNDR, 97.02 MHz, 4096 samples (model) | model | 32 dB at every corner | 35.53 dB | 34.65 dB | 35.44 dB |
| SNDR, 97.02 MHz, worst of 20 seeded draws of mismatch and noise (model) | model | 32 dB at slow (design target) | | 34.07 dB | |
| ENOB, 99.95 MHz, 4096 samples (model) | model | 5.6 (stretch) | 5.58, missed | 5.42, missed | 5.57, missed |
| model transition levels against the levels at the masters of frontend_dc's deck (model) | model against extracted core | 0.2 LSB at tt | 0.058 LSB | | |
| peak DNL, levels at the comparators (frontend_dc) | extracted core | 0.5 LSB | 0.14 LSB | 0.22 LSB | 0.24 LSB |
| peak INL, endpoint (frontend_dc) | extracted core | 0.6 LSB; 0.30 LSB at every corner (design target) | 0.16 LSB | 0.37 LSB, target missed | 0.38 LSB, target missed |
| peak DNL over 20 mismatch samples (frontend_dc) | extracted core | 0.5 LSB | 0.47 LSB (sample 2) | | |
| peak INL over 20 mismatch samples (frontend_dc) | extracted core | 0.6 LSB | 0.49 LSB (sample 4), 0.29 to 0.47 in the other 19 | | |
| D and OVR wrong at eight points beyond full scale (frontend_dc) | extracted core | 0 | 0, and 0 in each of 20 samples | 0 | 0 |
| LSB between the end transition levels against 12.5 mV (frontend_dc) | extracted core | 1 % (design target) | -0.13 % | -0.23 % | +0.18 % |
| the same, -20 and 85 C (frontend_dc) | extracted core | 1 % (design target) | +0.23 % (-20 C), -0.32 % (85 C) | -0.73 % (85 C) | +0.80 % (-20 C) |
| peak DNL and INL, -20 and 85 C (frontend_dc) | extracted core | 0.5 and 0.6 LSB | 0.21 and 0.36 LSB (-20 C), 0.23 and 0.38 LSB (85 C) | 0.23 and 0.38 LSB (85 C) | 0.20 and 0.32 LSB (-20 C) |
| D and OVR wrong at eight points beyond full scale, -20 and 85 C (frontend_dc) | extracted core | 0 | 0 (-20 C), 0 (85 C) | 0 (85 C) | 0 (-20 C) |
| ENOB, highest npn VCE and power of converter_sine at 2.3 V and 85 C, and at 2.7 V and -20 C | extracted core | 5.0 bits, 1.5 V | | 5.937 bits, 1.144 V, 40.38 mW | 5.960 bits, 1.348 V, 64.09 mW |
| overload recovery, sampling edges until D is right after a 100 ps step from -0.8 V at DC to code 47 (converter_recovery) | extracted core | none (printed) | 2 | 2 | 2 |
| highest npn VCE in that step and the ten cycles after it (converter_recovery) | extracted core | 1.5 V (own row) | 1.234 V | 1.320 V | 1.445 V |
| least gain-stage cascode VCE at 2.3 V and 85 C (stage_headroom) | extracted core | none (printed) | | 0.229 V | |
| gain-stage offset sigma, 30 mismatch samples (gain_offset) | extracted core | 1.0 mV | 0.73 mV | | |
| folder offset sigma at the stage outputs, second crossing, 20 samples (folder_offset) | schematic | none (own row) | 1.28 mV | | |
| comparator offset sigma at the tracking master, 20 samples (comparator_offset) | schematic | none (own row) | 2.53 mV | | |
| ladder middle-tap error sigma, 20 samples (ladder_offset) | schematic | none (own row) | 0.040 mV | | |
| bias loop phase margin, least of VBH and VBL (bias_loop) | extracted core | 45 deg | 77.9 deg | 80.3 deg | 75.5 deg |
| highest npn VCE at power-up and power-down, AVDD ramped by at most 1.4 V a microsecond (powerup); a ramp of AVDD from 0 to 2.3 V in 200 ns fails at slow, with 1.566 V in the bias cell's xbias.xqm1 (copy of powerup's slow deck from the CI run of commit 892e105, extracted core) | extracted core | 1.5 V | 1.364 V | 1.460 V | 1.397 V |
| highest npn VCE with the clock stopped or parked (clock_stopped) | extracted core | 1.5 V (own row) | 1.248 V | 1.306 V | 1.389 V |
| highest npn VCE with the clock stopped or parked, -20 and 85 C (clock_stopped) | extracted core | 1.5 V (own row) | 1.313 V (-20 C) | 1.171 V (85 C) | 1.336 V (-20 C) |
| VBH with the clock stopped or parked, at the corner and at -20 and 85 C (clock_stopped) | extracted core | 3.5 mV (own row) | 0.001 mV | 0.001 mV | 0.001 mV |
| comparator wrong decisions at +/-15 mV (comparator) | schematic | 0 | 0 | 0 | 0 |
| comparator delay after the sampling edge (comparator) | schematic | 1.0 ns | 0.67 ns | 0.76 ns | 0.61 ns |
| highest npn VCE of the comparator (comparator) | schematic | 1.5 V | 1.20 V | 1.28 V | 1.34 V |
| highest npn VCE of the clock buffer, -20 and 85 C (clock_buffer) | schematic | 1.5 V (own row) | 1.28 V | 1.29 V | 1.41 V |
| highest npn VCE of the front end at DC, -20 and 85 C (stage_headroom) | extracted core | 1.5 V (own row) | 1.12 V | 0.98 V | 1.31 V |
| least gain-stage input VCE at the corner (stage_headroom) | extracted core | 0.4 V (design target) | 0.566 V | 0.440 V | 0.594 V |
| least gain-stage input VCE, -20 and 85 C (stage_headroom) | extracted core | 0.4 V (design target) | 0.536 V (85 C) | 0.408 V (85 C) | 0.594 V |
| ring delay spread at 4 x 97 MHz (ring_delay) | schematic | 10 ps (design target) | 2.4 ps | 3.9 ps | 1.4 ps |
| folding signal linearity over 37.5 mV (folder_knee) | extracted core | 2 % (design target) | 6.91 %, missed | 10.10 %, missed | 4.81 %, missed |
| folding signal knee (folder_knee) | extracted core | 50 mV (design target) | 62.3 mV, missed | 60.8 mV, missed | 64.3 mV, missed |
| dynamic ladder tap error, 97 MHz full scale (ladder_dynamic) | extracted core | 0.15 LSB (design target) | 0.131 LSB | 0.129 LSB | 0.135 LSB |
| front-end bandwidth (frontend_ac) | extracted core | 1.2 GHz (design target) | 0.34 GHz, missed | 0.29 GHz, missed | 0.38 GHz, missed |
| coarse lead over the fine path (frontend_ac) | extracted core | 200 ps (design target) | 21 ps | 12 ps | 44 ps |
| encoder words wrong, 4,951 checked (encoder_tb) | RTL behind the model's nominal front end | 0 | 0 | | |
| largest code error, one wrong fine comparator at any code (encoder_tb) | RTL | 1 code (own row) | 1 | | |
| largest code error, two adjacent wrong fine comparators at any code (encoder_tb) | RTL | 3 codes (own row) | 3 | | |
| D or OVR not cleared in reset, or unknown after the first valid word (encoder_reset) | RTL in Icarus | 0 | 0 | | |
| routing violations (encoder_flow) | routed encoder | 0 | 0 | | |
| setup and hold slack, worse of the slow and fast Liberty corners, 5 % derate (encoder_flow) | routed encoder | 0 ns | 0.94 ns and 0.13 ns | | |
| encoder power, typical Liberty, half the inputs toggling a cycle (encoder_flow) | routed encoder | none | 2.38 mW | | |
| input-referred noise, 1 to 100 MHz (frontend_noise) | extracted core, .noise estimate | none | 61.8 uV rms | 54.1 uV rms | 71.6 uV rms |

The VCE rows hold under the harshest inputs that the datasheet allows: converter_square and converter_step start from twice full scale held at DC and enter a 100 ps step of either polarity, a square wave at 26.5625 MHz and sines of twice and 1.5 times full scale near Nyquist from their negative peak, and with converter_overload every npn stays at 1.466 V at most at every corner and at -20 and 85 C (the low overrange comparator's preamp tail in the square wave at 2.7 V and 85 C), with D and OVR right at every point. Before the fix the steps took the folder tails to 1.58 V at 2.7 V: beyond a stage's crossing both units on a quad collector node are off, the node floated up toward VCAS, and its discharge at the next edge starved the stage's load. Each gain-stage collector node now has a 108k keep-alive resistor to VSS, drawn in the stage cell, and the overrange quads' bleeders are 30 uA ([VCE under hard overloads](doc/notes/vce-hard-overloads.md)); the VCAS limiter, the Nx=4 folder tails and the overrange bleeders of the earlier fix stay ([VCE beyond full scale](doc/notes/vce-beyond-full-scale.md)). The four inner coarse quads now have the same keep-alive, without which a collector node with both units off had no DC path but the simulator's node shunt, and the steps read up to 1.531 V with the shunt a thousand times weaker; every deck's shunt now moves no figure at that strength ([coarse quads' collector nodes](doc/notes/coarse-quad-keep-alive.md)). Steps from twice full scale held at DC to 1.5 times full scale of the other polarity keep 1.470 V at most, and with the input common mode 50 mV down the hard overloads reach 1.479 V at 2.7 V and 85 C, on the folder tails, under the limit by less than the project's 30 mV target; of three recorded attempts to widen that margin none is kept, because each lost operating points ([folder tails' VCE margin](doc/notes/folder-tail-margin.md)). Inputs of the same kinds that sized nothing (a 50 MHz square wave with 50 ps edges, a step to 1.5 times full scale, twice full scale near Nyquist from the operating point) stayed at 1.472 V at most in hand runs at 2.7 V and 85 C.

The OVR thresholds follow the ladder's span, and over CI's 20 samples they lie between -407.7 and -396.0 mV and between +396.9 and +405.0 mV, so the widest (sample 18) passes the -410 mV point by 2.3 mV. The span no longer moves with process and temperature: each ladder segment was 20 um by 0.69 um, with 28 % of its resistance in contacts whose -950 ppm/K and missing process corner the sinks' resistors do not share, and the sinks ran at four times the VBH reference's current density, which gives up VT ln 4 with temperature. With four parallel strips of 28 um a segment and Nx=2 sinks the LSB lies within -0.73 and +0.80 % of 12.5 mV at every corner and at both ends of the temperature range, against -4.98 to +5.57 % before, the full scale between 0.794 and 0.806 V pp, and D and OVR are right at all eight of frontend_dc's points beyond full scale everywhere ([span over temperature](doc/notes/span-temperature.md)).

Where the ladder's process and temperature laws would add, at slow silicon, 2.3 V and 85 C and at fast silicon, 2.7 V and -20 C, DNL and INL stay within 0.24 and 0.39 LSB, and converter_sine gives 5.937 and 5.960 bits, where it gave 5.145 bits at 2.3 V and 85 C before the redraw, because its 0.78 V pp sine then clipped; the power is 64.09 mW at 2.7 V and -20 C ([operating range](doc/notes/operating-range.md)). After twice full scale held at DC, D is right from the second sampling edge after a 100 ps step into the range at every corner (converter_recovery).

On the keep-alive cells before the span's redraw, CI's 20 samples at slow and fast (`make mismatch_slow` and `make mismatch_fast` on commit 41e4954, extracted core) all converge; the redraw draws these sets anew. At slow the peak DNL is at most 0.466 LSB and 3 samples exceed 0.6 LSB of INL (worst 0.638); at fast 1 sample exceeds 0.5 LSB of DNL (0.522) and 3 exceed 0.6 LSB of INL (worst 0.746); OVR and D are right beyond full scale in every sample. The specification judges mismatch at tt only, and these rows stay open ([mismatch at slow and fast](doc/notes/inl-mismatch-fast.md)). At slow silicon, 2.3 V and 85 C the same 20 samples (`make mismatch_slow_hot` on commit eeb6465) all converge, and 6 exceed 0.5 LSB of DNL (worst 0.638), 13 exceed 0.6 LSB of INL (worst 1.091), and all 20 had D or OVR wrong beyond full scale, as without mismatch there on those cells ([operating range](doc/notes/operating-range.md)).

On the redrawn core (commit d8fa2b7, extracted core) the set at fast (the command of `make mismatch_fast` at the corner's own 85 C, so each sample runs once) gives a peak DNL of 0.419 LSB on average and 0.537 LSB at worst, with 2 samples over 0.5 LSB, and a peak INL of 0.556 LSB on average and 0.765 LSB at worst, with 5 over 0.6 LSB, and D and OVR right in every sample; at slow silicon, 2.3 V and 85 C (`make mismatch_slow_hot`) the peak DNL is 0.449 LSB on average and 0.581 LSB at worst, with 5 over 0.5 LSB, the peak INL 0.574 LSB on average and 0.794 LSB at worst, with 7 over 0.6 LSB, and D or OVR is wrong at -390 mV in 2 samples, where the span with mismatch is 1.2 and 1.6 % short; at slow, 2.3 V and -20 C the same command gives a peak DNL of 0.387 LSB on average and 0.490 LSB at worst (sample 2), a peak INL of 0.476 LSB on average and 0.593 LSB at worst (sample 10), and D and OVR right in every sample, so every row of that set is met (22.7 minutes on eight jobs). make mismatch_long has not run on it.

The [datasheet](doc/datasheet.md) holds the same table with the ports, timing, power-up rules, curves, cells, testbenches and planted faults, and it explains the mismatch rows and the front end's bandwidth. `signoff/pending` lists every open item with its reason.

![DNL and INL at tt](doc/dnl_inl.png)

![Output spectrum on transistors](doc/spectrum.png)

Both plots are from the same CI run of commit 8f7c840, with the extracted core (`make plots`, tools/plot_results.py on that run's folders). The DNL and INL come from frontend_dc's DC sweep at tt with the model bench's levels beside them, and the spectrum is converter_sine's at each corner. `make plots RUN="..."` draws them, and the model's 97 MHz spectrum ([model_spectrum.png](doc/model_spectrum.png)), from the run folders that a whole `signoff run signoff/slif.toml` leaves in build/signoff/slif/spec. The design review is [doc/design_review.rst](doc/design_review.rst), and each design failure met so far has a note under doc/notes/.

## Layout

![input core layout](doc/layout.png)

The input core, 639.5 um by 574.2 um (0.367 mm2), is drawn by `layout/input_core.py` from the kit's PCells. The even gain stages are placed left of the ladder and the odd stages right of it, with the four positions of every quad in common-centroid rows ([input core layout](doc/layout.md)). In `signoff run signoff/input_core.toml` of the whole CI run of commit 8f7c840 it has no DRC violation, LVS matches uniquely with 56 ports (netgen: 432 devices a side once parallel units are merged, the keep-alive resistors among them), and the planted layout fault (one row of every stage drawn as the wrong position) is caught by LVS. The largest distance of a stage crossing from the endpoint line, on the extracted netlist with self-heating on, is 0.0034, 0.0043 and 0.0023 LSB at tt, slow and fast (input_core_dc, extracted, against 0.15 LSB).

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

Set up and build. This installs pytest if it is missing, regenerates the generated netlists and benches, compiles the encoder for d_cosim, writes the input core's GDS, and extracts it with `signoff extract` into the netlist with merged parallel units that most benches simulate. It takes about 8 minutes, most of it the extraction.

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
| `make mismatch_slow_hot` | frontend_dc on the same 20 samples at slow silicon, 2.3 V and 85 C, in build/mismatch_slow_hot, judged by the rows of signoff/long/slif_long.toml and summarised by `tools/mismatch_long.py` | [operating range](doc/notes/operating-range.md) |
| `make cascode_floor` | the gain stages' gain at stage 8's crossing against their cascodes' VCE at slow silicon, 2.3 V and 85 C, the cascode bases lifted above VCAS (benches/cascode_floor.spice), in build/cascode_floor | [operating range](doc/notes/operating-range.md) |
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

The table gives each bench's CPU minutes at each corner in the whole `.ci/run` of commit 892e105, whose circuit and benches are those of commit d8fa2b7, on a clean clone with an empty HOME and shared/ beside it, on an 8-core Intel Xeon machine at 2.6 GHz with nothing else running. `.ci/run` starts input_core's and SLIF8's configurations once the netlists, encoders and layout are built (9 s in), runs the input core's extraction for SLIF (`make merged`) beside them with the tests, and starts SLIF's configuration when the extraction is done (254 s in); SLIF8's runs on two cores (`signoff run -j 2`). `tools/cpu_sampler.py` samples the job's simulator processes every 3 s (a run under 3 s reads as none), and `tools/runtime_table.py` adds them up by bench and corner. "Other runs" are the mismatch samples and the temperature, common-mode and step-level points.

| configuration | bench | tt | slow | fast | other runs | all |
| --- | --- | --- | --- | --- | --- | --- |
| slif | frontend_dc | 3.0 | 4.2 | 2.3 | 89.7 in 24 | 99.2 |
| slif | converter_sine | 10.5 | 10.9 | 10.1 | 19.7 in 2 | 51.2 |
| slif | converter_step | 3.2 | 3.3 | 3.0 | 34.5 in 15 | 44.0 |
| slif | converter_square | 2.0 | 1.9 | 1.8 | 28.1 in 15 | 33.8 |
| slif | converter_ramp | 10.1 | 10.3 | 9.8 |  | 30.2 |
| slif | clock_stopped | 3.0 | 0.9 | 5.3 | 11.8 in 4 | 21.0 |
| slif | converter_overload | 2.8 | 2.8 | 2.8 | 11.7 in 4 | 20.1 |
| slif8 | stage8_headroom | 2.4 | 6.5 | 2.1 | 2.1 in 1 | 13.1 |
| slif8 | frontend8_dc | 2.2 | 5.0 | 2.5 |  | 9.7 |
| outside the benches | preparation, layout checks, flow and tests |  |  |  | 9.3 in 15 | 9.3 |
| slif | gain_offset |  |  |  | 9.3 in 30 | 9.3 |
| slif8 | converter8_short | 9.0 |  |  |  | 9.0 |
| slif | frontend_noise | 2.8 | 2.1 | 3.2 |  | 8.1 |
| slif | converter_recovery | 2.8 | 2.5 | 2.6 |  | 7.9 |
| slif, fault ring_segment_length | model | 2.3 | 3.2 | 2.0 |  | 7.5 |
| slif | model | 2.9 | 2.4 | 1.8 |  | 7.1 |
| slif8 | comparator8 | 1.7 | 1.2 | 2.2 |  | 5.1 |
| slif | powerup | 1.6 | 1.6 | 1.9 |  | 5.1 |
| slif8 | bias8_loop | 4.8 |  |  |  | 4.8 |
| slif | clock_buffer | 0.6 | 0.6 | 0.8 | 2.6 in 4 | 4.6 |
| slif | bias_loop | 1.7 | 0.7 | 1.6 |  | 4.0 |
| slif8 | powerup8 | 3.4 |  |  |  | 3.4 |
| slif | frontend_ac | 1.1 | 0.9 | 1.3 |  | 3.3 |
| slif8 | comparator8_offset |  |  |  | 2.9 in 30 | 2.9 |
| slif8 | clock8_stopped | 2.7 |  |  |  | 2.7 |
| slif | ring_delay | 0.6 | 0.5 | 1.3 |  | 2.4 |
| slif | stage_headroom | 0.2 | 0.4 | 0.1 | 1.5 in 4 | 2.2 |
| slif, fault clock_receiver_drop | clock_buffer | 0.7 | 0.6 | 0.6 |  | 1.9 |
| slif | comparator | 0.6 | 0.6 | 0.7 |  | 1.9 |
| input_core | input_core_dc | 0.5 | 0.5 | 0.7 |  | 1.7 |
| slif8 | frontend8_ac | 0.4 | 0.3 | 0.5 |  | 1.2 |
| slif8 | ladder8_dynamic | 0.4 | 0.3 | 0.3 |  | 1.0 |
| slif | folder_knee | 0.2 | 0.3 | 0.2 |  | 0.7 |
| slif | ladder_dynamic | 0.2 | 0.2 | 0.2 |  | 0.6 |
| slif8 | combiner8_dc | 0.1 | 0.2 | 0.1 |  | 0.4 |
| slif8 | ring8_delay | 0.1 | 0.1 | 0.1 |  | 0.3 |
| slif, fault encoder_bubble_term | encoder_tb | 0.2 |  |  |  | 0.2 |
| slif, fault encoder_f4_single_bit | encoder_tb | 0.1 |  |  |  | 0.1 |
| slif | encoder_tb | 0.1 |  |  |  | 0.1 |
| slif | comparator_offset |  |  |  | 0.0 in 13 | 0.0 |
| slif | folder_offset |  |  |  | 0.0 in 18 | 0.0 |
| slif8 | comparator8_input | 0.0 |  |  |  | 0.0 |
| slif | ladder_offset |  |  |  | 0.0 in 1 | 0.0 |

431.1 CPU minutes sampled in all

The run took 4,212 s of wall time and 466.5 CPU minutes (`times` of the job), and ended with SIGNOFF PASS for input_core (at 562 s), SIGNOFF OPEN for slif8 (at 1,923 s) and SIGNOFF OPEN for slif (at 4,211 s), with only pending items failing, every planted fault caught (5 of 5, 1 of 1 and 1 of 1), and exit 0. The same circuit and benches took 4,328 s and 480.4 CPU minutes in the run of commit d8fa2b7 on an 8-core AMD EPYC machine, and SLIF8's configuration took 53.6 sampled CPU minutes here against 61.3 there. The budget, 75 minutes and 450 CPU minutes with SLIF8's share at most 60, is stated for a machine on which commit 8085171's converter_sine at tt takes 26 to 28 CPU minutes. On this machine that deck took 19.2 CPU minutes (user time of `signoff sim` on a clone of that commit after its own `make build`, with nothing else running), a factor of 1.35 to 1.46, so this run takes 95 to 102 minutes and 632 to 680 CPU minutes on the budget's machine. Scaled instead through the AMD EPYC run of commit d8fa2b7 as that run was scaled (119 to 128 minutes and 761 to 823 CPU minutes, or 101 to 110 and 651 to 703 if SLIF8's 1.17 there was the day's machine), it takes 115 to 125 minutes and 739 to 799 CPU minutes, or 99 to 107 and 632 to 683. Either way it is over the budget, and a machine 1.3 times slower than the budget's would not end it within CI's 120 minutes. The budget is not met after three recorded attempts, and stands in signoff/pending (ci:budget). The runs, a trial that gave SLIF8 six jobs and was taken back, the rows moved up in the schedule and the cold sweeps' fallbacks are in [CI runs and run-time levers](doc/notes/ci-history.md).
