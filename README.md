# SLIF

SLIF is a 6-bit, 200 MS/s folding and interpolating ADC hard macro for the IF sampling path of a radio receiver on IHP SG13G2. Its front end follows the 1997 bipolar folding converter of Compiet ("Design of a low power 100MHz, 8-bit, bipolar, folding Analog-to-Digital Converter", chapters 6 to 8) on npn13G2 devices. The full scale is 0.8 V peak-to-peak differential, so one LSB is 12.5 mV, and the output is offset binary. There is no track-and-hold: the 21 master-slave npn comparators sample the preprocessed signals on the rising edge of the clock.

```
VINP/VINN --> input_core: 17-tap rppd ladder (2 mA), 16 quad gain stages G0..G15, 48 npn a transistor
          --> 4 folders FA..FD (4 degenerated pairs and a dummy each, 1.6k loads)
          --> interp_ring: 32 rppd segments of 800 ohm, delay-equalising series resistors
          --> 16 fine comparators ---------------------------------------------+
VINP/VINN --> coarse: quads at -100, +100, -300, +300, -400, +400 mV --> C24, C40, W, CLO, CHI --> 5 comparators --+--> encoder (SystemVerilog) --> D[5:0], OVR
CLKP/CLKN --> clock_buffer --> comparator clock, DCLK for the encoder
IREF, REFT --> bias (VBH, VBL, VCAS), ladder
```

## Results

Figures are from the schematic. The input core is drawn (doc/layout.md) and signed off on its own by `signoff run signoff/input_core.toml`, but signoff/slif.toml still simulates its schematic. The ramp, DC and block figures come from the sign-off run (`signoff run signoff/slif.toml`) of commit 7e0556e in a clean clone. The sine figures come from `signoff sim signoff/slif.toml converter_sine --corner tt,slow,fast` on the same cells, with the sine starting at its negative peak, because in that sign-off run the sine at tt, which started at zero, stopped at its operating point. The limits are the specification's; "stops" means that ngspice stopped the run with 'timestep too small' (doc/notes/gear-timestep.md).

| figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| ENOB, 26.5625 MHz, 128 samples (converter_sine) | 5.3 at tt, 5.0 at every corner | 6.08 | 5.77 | stops at 35 ns |
| SNDR (converter_sine) | | 38.4 dB | 36.5 dB | stops |
| power, AVDD, DVDD, REFT and IREF (converter_sine) | 60 mW at tt | 45.7 mW | 37.9 mW | stops |
| highest npn VCE (converter_sine) | 1.5 V | 1.35 V | 1.39 V | stops |
| missing codes, 0.4 LSB ramp (converter_ramp) | 0 | 0 | 0 | stops at 27.5 ns |
| highest npn VCE (converter_ramp) | 1.5 V | 1.35 V | 1.39 V | stops |
| peak DNL, front-end DC transfer (frontend_dc) | 0.5 LSB | 0.11 LSB | 0.18 LSB | 0.32 LSB |
| peak INL, endpoint (frontend_dc) | 0.6 LSB | 0.21 LSB | 0.28 LSB | 0.46 LSB |
| peak DNL and INL over 20 mismatch samples at tt (frontend_dc) | 0.5 and 0.6 LSB | 0.21 and 0.54 LSB in the 13 samples that ran; 7 stop at the operating point | | |
| gain-stage offset sigma, 30 mismatch samples at tt (gain_offset) | 1.0 mV | 0.68 mV | | |
| ring delay spread at 4 x 97 MHz (ring_delay) | 10 ps (design target) | 13.1 ps | 15.7 ps | 10.9 ps |
| folding signal linearity over 37.5 mV (folder_knee) | 2 % (design target) | 5.8 % | 9.5 % | 3.9 % |
| folding signal knee (folder_knee) | 50 mV (design target) | 63 mV | 60 mV | 66 mV |
| least gain-stage input VCE (stage_headroom) | 0.4 V (design target) | 0.51 V | 0.32 V | 0.70 V |
| dynamic ladder tap error, 97 MHz full scale (ladder_dynamic) | 0.15 LSB (design target) | 0.25 LSB | 0.29 LSB | 0.21 LSB |
| front-end bandwidth (frontend_ac) | 1.2 GHz (design target) | 0.59 GHz | 0.53 GHz | 0.65 GHz |
| coarse lead over the fine path (frontend_ac) | 200 ps (design target) | 227 ps | 243 ps | 213 ps |
| comparator delay after the sampling edge (comparator) | 1.0 ns | 0.67 ns | 0.76 ns | 0.59 ns |

![DNL and INL at tt](doc/dnl_inl.png)

![Output spectrum at tt](doc/spectrum.png)

The plots are made by `tools/plot_results.py` from the frontend_dc run at tt of the sign-off run and from the converter_sine run at tt of the `signoff sim` run above. The datasheet is doc/datasheet.md, the design review doc/design_review.rst, and each design failure met so far has a note under doc/notes/.

Not built yet, and so without figures: the model (SNDR at 97 MHz, model agreement), the encoder's self-checking bench, reset test and routed flow, and the planted circuit and logic faults. `signoff/pending` lists every open item with its reason.

## Running it

You need the tools of the project's machine image: ngspice 45 with d_cosim, Icarus Verilog, KLayout 0.30 (for the input core's layout), GNU make, Python 3 with numpy, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges every figure against the specification. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Set up and build (installs pytest if it is missing, regenerates the generated netlists and benches, compiles the encoder for d_cosim and writes the input core's GDS):

    python3 -m pip install pytest && make build

Run the main job, every bench at the typical, slow and fast corners and the mismatch sets:

    signoff run signoff/slif.toml

Run the tests of the measurement code:

    make test

`bash .ci/run` does all three, as CI does, and prints `signoff/pending` and its own wall time.

## Cells

| cell | file | contents |
| --- | --- | --- |
| input_core | spice/input_core.spice (generated by tools/gen_input_core.py), layout/input_core.py | ladder, sink, MIM tap decoupling, 16 quad gain stages with cascodes and loads |
| folder | spice/folder.spice | one four-times folder with dummy pair and 1.6k loads, used 4 times |
| interp_ring | spice/interp_ring.spice | 32 ring segments and the series resistors |
| coarse | spice/coarse.spice | 4 coarse quads, two one-fold stages, the two-fold window, and the two overrange quads at -400 and +400 mV |
| comparator | spice/comparator.spice | preamp, master and slave latches, level shift to DVDD CMOS, used 21 times |
| clock_buffer | spice/clock_buffer.spice | CML receiver, comparator clock lines, DCLK |
| bias | spice/bias.spice | VBH, VBL and VCAS from IREF |
| slif | spice/slif.spice | analog top level |
| encoder | rtl/encoder.sv | bubble correction, circular code to binary, coarse select, clamps, reset |

## Testbenches

Every bench is a plain ngspice deck under `benches/`, run by `signoff` at the typical, slow and fast corners of the specification (tt: 2.5 V, 1.2 V, 27 C; slow: ss with the worst-case resistor, capacitor and HBT corners, 2.3 V, 1.14 V, -20 C; fast: ff with the best-case ones, 2.7 V, 1.26 V, 85 C). The whole-converter benches are written by `tools/gen_converter_benches.py`, and bias_loop, powerup and clock_stopped by `tools/gen_bias_benches.py`. Both list every npn's collector and emitter for vce_max_v.

| bench | what it does |
| --- | --- |
| converter_sine | whole converter with the encoder in Icarus, 128-sample coherent sine of 17 cycles (26.5625 MHz, 0.78 V pp); prints enob, sndr_db, power_mw and vce_max_v |
| converter_ramp | whole converter on a ramp of 0.4 LSB a sample from -0.42 V to +0.42 V (169 samples); prints missing_codes and vce_max_v |
| frontend_dc | DC sweep of the whole converter with the clock held (masters tracking), -0.6 V to +0.6 V; transition levels from every comparator's master outputs, so that the comparators' own offsets count (dnl_max_lsb, inl_max_lsb), the same from the ring taps (ring_dnl_max_lsb, ring_inl_max_lsb), codes 1 and 62, coarse thresholds, the decoded code at the middle of codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63, and the code and OVR at eight points beyond full scale (ovr_errors) |
| gain_offset | input core with its folders, narrow DC sweep at G7's crossing; offset_mv of one stage a mismatch sample |
| input_core_dc | input core with its folders, DC sweep over +/-420 mV; crossing_error_lsb of the 16 stage crossings from their endpoint line (signoff/input_core.toml, extracted) |
| ring_delay | interpolation ring driven by the folder loads at 4 x 97 MHz; every tap's source resistance and the delay spread of the 16 fine signals |
| folder_knee | folding signal gain, linearity over 37.5 mV of a crossing, and knee |
| stage_headroom | least VCE of the gain-stage inputs, cascodes, tails and folder devices over the range and 10 % over range |
| ladder_dynamic | ladder tap error with a full-scale 97 MHz input |
| frontend_ac | bandwidth and delay of the fine path and of the coarse path |
| comparator | decisions at +/-15 mV, output delay after the sampling edge, currents |
| clock_buffer | clock lines with 19 comparators as load, DCLK delay and duty |
| bias_loop | loop gain of the VBH and VBL reference loops by Tian's method, broken at the reference bases, with the whole converter on the lines; crossover and margin of each, and phase_margin_deg |
| powerup | whole converter while AVDD, DVDD, IREF and REFT ramp up and down in the orders of the datasheet, clock parked; vce_max_v overall and for each order |
| clock_stopped | whole converter at DC with each clock pin at 1.45, 1.6 and 1.75 V; vce_max_v, VBH at the stopped clock and its deviation from the running clock |

The ring_delay, folder_knee, stage_headroom, ladder_dynamic and frontend_ac benches load the ring taps with an npn pair of the comparator preamp's size in place of the comparator cell.

## Run time

A whole-converter run holds about 3,800 npn13G2 and 84 MOS devices and takes about 20,000 time points. On one thread of this machine, with other runs beside it, converter_sine took 57 minutes of CPU time at tt and at slow (`signoff sim` above), and converter_ramp about 65 minutes at tt and at slow (the sign-off run of 7e0556e). Both stay under their 90-minute limit. At the fast corner both stop within the first 35 ns.

The whole of `.ci/run` on a clean clone took 4,394 s (73 minutes) of wall time for commit 7e0556e, against the specification's 30-minute aim. The whole-converter runs set that time: the six start together and the DC, mismatch and block benches share the other two cores. That run ended with SIGNOFF FAIL, because the pending list did not yet hold the rows that it found open; the list now holds them. The aim is missed, and the levers are the device count of the comparators and level shifts and ngspice's tolerances, never the 48 units a transistor of the input core.
