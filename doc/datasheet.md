# SLIF datasheet

SLIF converts a differential IF signal of up to 0.8 V peak-to-peak into a 6-bit offset-binary word at 200 MS/s, on IHP SG13G2. The input drives 16 emitter-coupled quad gain stages on a 17-tap rppd ladder, four four-times folders combine them into four folding signals, and a circular resistive ring interpolates those by four into 16 fine signals. Sixteen master-slave npn comparators digitise the fine signals and five more the coarse channel, all on the same rising clock edge, and a synthesised encoder on the 1.2 V supply corrects bubbles, converts the circular code to binary and selects the coarse bit. There is no track-and-hold, and nothing is trimmed.

```
VINP/VINN --> input_core: 17-tap rppd ladder (2 mA), 16 quad gain stages G0..G15, 48 npn a transistor
          --> 4 folders FA..FD (4 degenerated pairs of 8 units a side and a dummy each, 1.6k loads)
          --> interp_ring: 32 rppd segments of 800 ohm, delay-equalising series resistors
          --> 16 fine comparators ---------------------------------------------+
VINP/VINN --> coarse: quads at -100, +100, -300, +300, -400, +400 mV, delayed to the fine path --> C24, C40, W, CLO, CHI --> 5 comparators --+--> encoder --> D[5:0], OVR
CLKP/CLKN --> clock_buffer --> comparator clock, DCLK for the encoder
IREF, REFT --> bias (VBH, VBL, VCAS), ladder
```

Every figure below names the run that made it and says whether it comes from the model, the schematic or an extracted layout. Unless a line says otherwise, every figure is from the whole `.ci/run` of commit d8fa2b7 on a clean clone (Performance). The lines that cite commit 8f7c840's run are from cells without the coarse quads' keep-alive, which moved no DC figure and no coarse threshold (doc/notes/coarse-quad-keep-alive.md), and those that cite commit 8667e14's or earlier runs are from cells before the span's redraw (the ladder's segments and sinks, doc/notes/span-temperature.md), which moved the LSB, the OVR thresholds and the mismatch draws, and each says so where it bears. The circuit holds the folders sized against their own mismatch, the span's reference and sink in units, the coarse delay capacitors, the fitted ring, the cascoded clock receiver, and the redraw of the front end: the input core's 0.20 V common-mode drop, keep-alive resistors on every gain stage's collector nodes and 63.5 pF of tap decoupling, VCAS from REFT and the folder tails on rsil (README, Results), the VCAS limiter, the Nx=4 folder tails and the 30 uA overrange bleeders (doc/notes/vce-beyond-full-scale.md, doc/notes/vce-hard-overloads.md), 108k keep-alive resistors on the coarse quads' collector nodes, and the span's redraw: ladder segments of four parallel 28 um strips and Nx=2 ladder sinks (doc/notes/span-temperature.md). The block benches hold the step options and step pacer that resolve the clock driver's 10 ps VCE peak (doc/notes/transient-step-study.md); SLIF's converter decks run without the pacer, which moved none of their figures by more than 0.67 mV (doc/notes/ci-history.md). The model's agreement row compares its levels with those of frontend_dc's own deck, which no fit reads (doc/notes/model-agreement-frontend-dc.md).

## Ports

| port | direction | level |
| --- | --- | --- |
| VINP, VINN | analog in | 0.8 V pp differential full scale around VCM = REFT - 0.1875 V (1.45 V), through the receiver's 50 ohm a side |
| REFT | analog in | 1.6375 V from the receiver's reference buffer; it sources the ladder current, about 2 mA, and takes back the cascode divider's 0.08 to 0.17 mA (slow to fast, 0.12 mA at tt), so that VCAS follows the top of the input range |
| IREF | analog in | 100 uA into the pin, a bandgap voltage over an rppd resistor so that it tracks 1/rsh. The receiver's source must run from AVDD, so that the pin never rises above AVDD, and must hold its current with its output at up to 2.03 V. The pin sits at 1.92 V at tt, 2.03 V at slow and 1.78 V at fast. |
| CLKP, CLKN | clock in | 200 MHz, 0.6 V pp differential, each pin between 1.45 and 1.75 V, through 50 ohm a side |
| RST_N | in | DVDD CMOS, active low, asserted asynchronously, released on DCLK |
| D[5:0] | out | DVDD CMOS, offset binary, registered on DCLK |
| OVR | out | DVDD CMOS, registered with D; high below -400 mV and above +400 mV, where D holds 0 or 63 |
| DCLK | out | DVDD CMOS clock that D and OVR are registered on, in phase with the sampling clock |
| AVDD | supply | 2.5 V (2.3 to 2.7 V) |
| DVDD | supply | 1.2 V (1.14 to 1.26 V) |
| VSS | ground | one ground for both supplies |

The IREF figures are the operating point of converter_sine at each corner (extracted core), and the divider current into REFT is from the schematic bias cell on copies of stage_headroom's decks (doc/notes/input-headroom-attempts.md). The corners are tt (2.5 V, 1.2 V, 27 C), slow (ss with the worst-case resistor, capacitor and HBT models, 2.3 V, 1.14 V, -20 C) and fast (ff with the best-case ones, 2.7 V, 1.26 V, 85 C).

## Codes and timing

Code n (0 to 63) covers the input from (n - 32) x 12.5 mV to (n - 31) x 12.5 mV, so code 32 starts at 0 V differential. Beyond full scale D holds 0 or 63 and OVR is high, for inputs up to twice full scale (converter_overload drives the transistors to 1.6 V pp at 26.5625 and 98.4375 MHz, converter_square and converter_step from +/-0.8 V held at DC into 100 ps steps, a square wave and sines near Nyquist, the encoder testbench drives the model to +/-0.8 V, and frontend_dc drives the transistors to +/-0.6 V at DC). The specification's VCE limit is kept there too (see VCE and the input below).

| item | value |
| --- | --- |
| sampling instant | every comparator latches on the rising edge of CLKP - CLKN, 30 to 42 ps after it crosses (clock_buffer, schematic) |
| latency | D and OVR change on the second rising edge of DCLK after the sampling edge |
| DCLK | rises 0.53 ns (fast), 0.60 ns (tt) and 0.69 ns (slow) after the clock input crosses, duty cycle 47 to 49 % (clock_buffer, schematic) |
| output timing | take D and OVR on the next rising edge of DCLK; the encoder's flow holds them for the receiver's 1.0 ns of setup before that edge and 0.2 ns of hold after it, at the slow and fast Liberty corners with a 5 % derate and a 10 fF load a pin |
| reset | RST_N low clears D and OVR at once. After RST_N rises, the word sampled on the second DCLK rising edge after the release is the first valid one (it appears two edges later), and the words before it read 0 with OVR low |

The encoder captures the comparators on the falling edge of DCLK, because they settle within 1.0 ns of the sampling edge (0.61 to 0.76 ns in the comparator bench, schematic). It corrects a wrong comparator with two right ones between it and the edge of the circular code, and it keeps the right code when the coarse comparators switch up to 8 LSB early or late (the testbench drives them 7.9 LSB off). Near the edge a single wrong fine comparator costs at most 1 code and two adjacent wrong ones at most 3 codes, at any code (encoder_tb drives every code with every single and every adjacent pair of wrong fine comparators), because the encoder reads the fine code in the window of the circular code that holds its edge.

### VCE and the input

A full-scale sine at 26.5625 MHz and the ramp within the range keep every npn under 1.5 V at every corner (converter_sine, converter_ramp). The largest input that the part takes with its VCE limit kept is twice full scale, 1.6 V pp differential, in any form to Nyquist, entered from a DC overload with edges of 100 ps:

| input | bench |
| --- | --- |
| a step from -0.8 V held at DC to +0.8 V, and from +0.8 V to -0.8 V, with a 100 ps edge | converter_square, converter_step |
| a square wave of 1.6 V pp at 26.5625 MHz with 100 ps edges | converter_square |
| sines of twice and 1.5 times full scale at 98.4375 MHz starting from their negative peak, held there beforehand | converter_step |
| a full-scale sine at 98.4375 MHz from a quiet input, and twice full scale at 98.4375 and 26.5625 MHz | converter_overload |
| a step from -0.8 V held at DC to +0.6 V, and from +0.8 V to -0.6 V, with a 100 ps edge | converter_square, converter_step (vce_cross_rise, vce_cross_fall) |
| each of the steps, the square wave and the sines above with the input common mode 50 mV below and 5 mV above its nominal level, at 2.7 V | converter_square, converter_step (the _common_mode rows) |

In the whole `.ci/run` of commit d8fa2b7 (converter_overload, converter_square and converter_step, extracted core), every npn stays at 1.466 V at most in the inputs of the first four lines at every corner and at -20 and 85 C, the highest on the low overrange comparator's preamp tail (xcmplo.xqp3) in the square wave at 2.7 V and 85 C, 34 mV under the limit. There D reads 0 or 63 with OVR high wherever the input stays beyond +/-450 mV for the 1.5 ns before a sampling edge, and OVR is low within +/-350 mV, at every point. The steps to 1.5 times full scale of the other polarity keep 1.470 V at most, on a folder tail at 2.7 V and 85 C, and with the input common mode 50 mV down the hard overloads reach 1.479 V at 2.7 V and 85 C, also on a folder tail, which is under the limit by less than the project's 30 mV margin target (the crossing and _common_mode rows in the same run; three attempts to widen the margin, none kept, doc/notes/folder-tail-margin.md). Inputs of the same kinds that were not used to size anything stayed at 1.472 V at most at 2.7 V and 85 C (hand runs on the same cells before LT9 to LT13's decoupling grew to 1.0 pF): a square wave at 50 MHz with 50 ps edges from +0.8 V, twice full scale near Nyquist from the operating point's negative peak, and a step from -0.8 V to +0.6 V, which gives that figure on a folder tail (doc/notes/vce-hard-overloads.md). No input beyond twice full scale and no edge faster than 50 ps was run.

Beyond a gain stage's crossing both units on a quad collector node are off. Before the fix that node floated up toward VCAS, and the next fast edge first discharged it, which starved the stage's load, lifted its outputs and took the folder tails to 1.58 V at 2.7 V after a step from a DC overload. Each collector node now has a 108k keep-alive resistor to VSS, so its cascode stays on; the overrange quads have 30 uA bleeders, a limiter holds VCAS to 2.34 to 2.37 V at 2.7 V (within 2 mV of its 2.16 V at 2.3 V), and the folder tails are Nx=4 units (doc/notes/vce-beyond-full-scale.md).

The input common mode is REFT - 0.1875 V. Keep it between 50 mV below and 5 mV above that level. At 2.7 V the lower end is where the hard overloads come nearest the VCE limit: with the common mode 50 mV down the rising step and the square wave reach 1.479 V on the folder tails at 85 C (xfd.xqt3_1 and xfa.xqt0_1), against 1.466 V at the nominal level, and the falling step 1.478 V (xfa.xqt0_1), so the range keeps its lower end with 21 mV of margin, under the project's 30 mV target (the _common_mode rows, CI run of commit d8fa2b7, extracted core). Three attempts to widen that margin are recorded, and none is kept (doc/notes/folder-tail-margin.md): resistors between the folder pairs and their tails lost operating points, and Nx=8 tail units, which gave 1.459 V at most, lost converter_square's operating point at slow and 85 C. At 2.3 V the least gain-stage input VCE is 0.440 V at -20 C and 0.406 V at 85 C at the nominal level, 0.430 and 0.399 V with the common mode 10 mV up, and 0.476 and 0.442 V with it 50 mV down, so the project's 0.4 V headroom target at 2.3 V and 85 C sets the upper end, where about 0.402 V is left 5 mV up (stage_headroom's deck at slow on the keep-alive cells, extracted core, run by hand). The cascodes are not what sets it: at 2.3 V and 85 C they keep 0.229 V of VCE at the end of the range (stage_headroom, CI run of commit d8fa2b7), and the gain stage's gain stays within 5 % of its value with 0.4 V down to 27.5 mV at its crossing (`make cascode_floor` on commit eeb6465, doc/notes/operating-range.md). With the common mode 50 mV up and 50 mV down, converter_sine at fast gave 5.53 and 5.64 bits against 5.77 on earlier cells with attempt 2's limiter (doc/notes/vce-beyond-full-scale.md), whose VCAS at 2.7 V lies within 14 mV of this one; the sine was not run on these cells with the common mode moved.

### Overload recovery

After twice full scale held at DC, a step with a 100 ps edge into the range is read right from the second sampling edge after it. converter_recovery holds -0.8 V past the first valid word and steps to the middle of code 47, with the edge ending 0.9 ns before a sampling edge: at tt, slow and fast the words before the step read 0 with OVR high, the first edge after the step reads a code between the two levels (32, 31 and 34), and from the next one, 5.9 ns after the step, every word is 47 (converter_recovery in the whole `.ci/run` of commit d8fa2b7, extracted core; overload_recovery prints 2 at every corner). Allow one clock cycle after an overload ends before you use the words, plus the front end's settling for a step that ends just before a sampling edge.

### Operating range

The corners pair slow silicon with 2.3 V and -20 C and fast silicon with 2.7 V and 85 C. Over the rest of the range the ladder's process and temperature laws would add; the input core's ladder is drawn so that neither law reaches the span (four parallel strips a segment, with 5 % of its resistance in contacts, and sinks at twice the reference's current density, doc/notes/span-temperature.md), and the LSB, and so the full scale, stays within 0.8 % of its nominal value:

| point | LSB | gain error | full scale | peak DNL | peak INL | D or OVR wrong beyond full scale | ENOB, 26.5625 MHz | power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 2.5 V, 27 C | 12.484 mV | -0.13 % | 0.799 V pp | 0.14 LSB | 0.16 LSB | 0 | 5.974 | 50.76 mW |
| tt, 2.5 V, -20 C | 12.528 mV | +0.23 % | 0.802 V pp | 0.21 LSB | 0.36 LSB | 0 | | |
| tt, 2.5 V, 85 C | 12.460 mV | -0.32 % | 0.797 V pp | 0.23 LSB | 0.38 LSB | 0 | | |
| slow, 2.3 V, -20 C | 12.471 mV | -0.23 % | 0.798 V pp | 0.22 LSB | 0.37 LSB | 0 | 5.734 | 42.51 mW |
| slow, 2.3 V, 85 C | 12.408 mV | -0.73 % | 0.794 V pp | 0.23 LSB | 0.38 LSB | 0 | 5.937 | 40.38 mW |
| fast, 2.7 V, 85 C | 12.523 mV | +0.18 % | 0.801 V pp | 0.24 LSB | 0.38 LSB | 0 | 5.696 | 61.09 mW |
| fast, 2.7 V, -20 C | 12.600 mV | +0.80 % | 0.806 V pp | 0.20 LSB | 0.32 LSB | 0 | 5.960 | 64.09 mW |

The LSB is the one between the end transition levels, (T63 - T1) / 62, the gain error is its distance from 12.5 mV, and the full scale is 64 LSB. Every point is from the whole `.ci/run` of commit d8fa2b7 (frontend_dc and converter_sine, extracted core, no mismatch). At typical process the full scale falls by 0.55 % from -20 to 85 C, about -52 ppm/K, and over the whole range it lies between 0.794 and 0.806 V pp, against the 0.8 V pp that the specification states. The OVR thresholds follow it, from +/-392.7 mV at 2.3 V and 85 C to +/-405.0 mV at 2.7 V and -20 C, so D and OVR are right at all eight of frontend_dc's points beyond full scale at every point of the range. Before the redraw the full scale lay between 0.760 and 0.845 V pp, and OVR was wrong at two of those points at each of the four temperature points (CI run of commit 8667e14). The highest power is 64.09 mW at 2.7 V and -20 C, against 50.76 mW at tt.


## Power-up, power-down and the clock

SLIF has no bias of its own, because every current comes from IREF. With AVDD up and IREF absent every sink is off, and the off devices carry up to AVDD, past the 1.5 V that npn13G2 allows from collector to emitter. You must therefore keep to these rules.

| rule | reason |
| --- | --- |
| Switch IREF and REFT on while AVDD is at or below 1.4 V, in either order, and switch them off only after AVDD has fallen to 1.4 V. | Below 1.4 V no npn can see more than 1.5 V, because the IREF source runs from AVDD. A source on another supply, switched on while AVDD is low, drives the pin above AVDD and takes the VBH reference over 1.5 V. With REFT removed at full AVDD the ladder sinks saturate and pull VBH down. |
| Never hold AVDD above 1.4 V with IREF off. Standby by removing IREF is not allowed. | Every sink is off, and the followers carry AVDD. |
| Below 2.3 V, IREF may fall short of 100 uA for lack of headroom in the receiver's source. | The lines come up with AVDD. |
| Keep REFT at least 0.2 V below AVDD, and CLKP, CLKN, VINP and VINN never above AVDD. | These are the limits that the powerup bench models, and no wider case was run. |
| DVDD may rise and fall at any time. | No npn hangs from DVDD. |
| Hold RST_N low while DVDD and the clock come up, and release it once both run. | Until the encoder is reset or a word has passed its pipeline, D and OVR are unknown. |
| Whenever AVDD is up, keep CLKP and CLKN each between 1.45 and 1.75 V. The clock may run, stop with both pins at 1.6 V, or park in either phase. | A pin parked at 0 V saturates the clock receiver's tail and starves VBH. |

The rules set no limit yet on how fast AVDD may rise or fall. The powerup bench ramps AVDD, DVDD, IREF and REFT up and down in these orders, with AVDD moving by at most 1.4 V a microsecond, and takes every npn's VCE at every time point, so its row in the results covers such ramps only. A faster ramp can break the 1.5 V limit: AVDD brought from 0 to 2.3 V in 200 ns at slow takes xbias.xqm1, the npn under the VBL reference's PMOS mirror in the bias cell, to 1.566 V from collector to emitter, where the same deck with a 2 us ramp stays at 1.460 V (copies of powerup's slow deck from the whole `.ci/run` of commit 892e105, extracted core, the IREF source on AVDD, the ramp time the only change; doc/notes/avdd-fast-ramp.md). This fault is open in signoff/pending (avdd_ramp_rate). The clock_stopped bench holds each clock pin at 1.45, 1.6 and 1.75 V in every combination, one after another in a transient, at every corner's supply and at the corner's temperature, -20 C and 85 C. In the whole CI run of commit 8f7c840 (extracted core) the run reaches its end everywhere, and every state holds VBH to within 0.001 mV. The highest VCE is 1.389 V at 2.7 V and 85 C (1.442 V in the run of commit 442aef0, before the VCAS limiter); in the run of commit ad08584, with the same comparators and clock buffer, the highest (1.441 V) was in the overrange comparators' preamp tails, and the clock buffer's own npn stayed at or below 1.339 V there, because the clock receiver is cascoded. Both pins parked at 1.45 V at 2.7 V and -20 C, the point that gave 1.53 V on the receiver before the cascodes, give 1.12 V in a short stopped-clock deck of the schematic clock buffer (doc/notes/clock-driver-margin.md).

## Performance

Every figure in the table is from the whole `.ci/run` of commit d8fa2b7 on a clean clone with an empty HOME, read from its values.csv and its run folders' logs, whose cells are the landed ones, except where a row says otherwise. Every limit is the specification's, and rows marked "design target" are the project's own. In the netlist column, "extracted core" means that the input core is the drawn layout's extraction (`signoff extract`, Magic, wiring capacitance only) with self-heating on and the other cells are schematics with estimated wire loads. frontend_dc's mismatch samples and gain_offset simulate the core unit by unit, and every other bench with its parallel units merged, which gives the same codes (Testbenches). The model's figures are the real-number model's, fitted at each corner to block simulations of the same netlists (doc/model.md). The encoder's rows are its RTL in Icarus and its routed layout.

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
| highest npn VCE of converter_overload's three parts, -20 and 85 C | extracted core | 1.5 V | 1.339 V (-20 C) | 1.170 V (85 C) | 1.360 V (-20 C) |
| D or OVR wrong beyond +/-450 mV or OVR within +/-350 mV (converter_overload) | extracted core | 0 (own row) | 0 | 0 | 0 |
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

The highest VCE of converter_sine is 1.393 V at fast. On the front end before the redraw (1.464 V there) that figure was checked against trtol = 0.5, which gave the same 128 codes and the same VCE to 0.001 mV (doc/notes/fast-corner-operating-point.md), and on the present cells (commit 41e4954) the same check gave the same 128 codes and 1.39277 V both ways, as converter_ramp and converter_overload at fast gave every VCE within 0.43 mV and the same codes (doc/notes/vce-hard-overloads.md, Step control). The model's 97 MHz SNDR at slow, the worst corner, is 34.79 dB without mismatch, and 34.22 dB in the worst of 20 seeded draws of mismatch and noise (sndr_mismatch). Over 200 draws at every corner (`make model_mismatch`) the model's peak INL spreads much as frontend_dc's samples do (doc/model.md).

Over CI's 20 mismatch samples, which the span's redrawn ladder draws anew, the peak INL is 0.49 LSB at worst (sample 4) and the peak DNL 0.47 LSB (sample 2), with D and OVR right beyond full scale in every sample (CI run of commit d8fa2b7). On the cells before the redraw `make mismatch_long` (100 more draws with seed 1009, commit 8667e14, extracted core) gave figures in 99 draws: peak DNL at most 0.450 LSB, peak INL 0.368 LSB on average with a sigma of 0.067 LSB and at most 0.589 LSB, D and OVR right beyond full scale in every draw, and a gain-stage offset sigma of 0.777 mV. One draw lost its operating point, which stands open (doc/notes/mismatch-long.md).

The specification judges mismatch at tt only, and the project runs CI's 20 fixed-seed samples at slow and fast as well (the commands of `make mismatch_slow` and `make mismatch_fast`, rows of signoff/long/slif_long.toml, extracted core). On the keep-alive cells before the span's redraw (commit 41e4954) every sample converges at both corners; the redraw draws these sets anew. At slow the peak DNL is 0.31 to 0.47 LSB and the peak INL 0.40 to 0.64 LSB, with 3 samples over 0.6 LSB (0.638, 0.624 and 0.614); at fast the peak DNL is 0.24 to 0.52 LSB, with 1 sample over 0.5 LSB, and the peak INL 0.42 to 0.75 LSB, with 3 over 0.6 LSB (0.746, 0.702 and 0.682). OVR and D were right beyond full scale in every sample. Without mismatch the INL is 0.363 LSB at slow and 0.385 LSB at fast, so most of the margin goes to the systematic bow of the edge transitions (doc/notes/inl-mismatch-fast.md). Over these 60 runs (20 samples at each corner) the worst peak INL was 0.746 LSB and the worst peak DNL 0.522 LSB, both at fast; a larger set would give a larger worst. At slow silicon, 2.3 V and 85 C, where the span was 5 % short before the redraw, the same 20 samples (`make mismatch_slow_hot` on commit eeb6465, extracted core) gave a peak DNL of 0.463 LSB on average and 0.638 LSB at worst, with 6 over 0.5 LSB, and a peak INL of 0.676 LSB on average and 1.091 LSB at worst, with 13 over 0.6 LSB, and D or OVR wrong beyond full scale in every sample (doc/notes/operating-range.md); on the redrawn core that point has 0.235 LSB of DNL, 0.385 LSB of INL and D and OVR right without mismatch. On the redrawn core (commit d8fa2b7, extracted core) the set at fast (the command of `make mismatch_fast` at the corner's own 85 C, so each sample runs once) gives a peak DNL of 0.419 LSB on average and 0.537 LSB at worst, with 2 samples over 0.5 LSB, and a peak INL of 0.556 LSB on average and 0.765 LSB at worst, with 5 over 0.6 LSB, and D and OVR right in every sample; at slow silicon, 2.3 V and 85 C (`make mismatch_slow_hot`) the peak DNL is 0.449 LSB on average and 0.581 LSB at worst, with 5 over 0.5 LSB, the peak INL 0.574 LSB on average and 0.794 LSB at worst, with 7 over 0.6 LSB, and D or OVR is wrong at -390 mV in 2 samples, where the span with mismatch is 1.2 and 1.6 % short; at slow, 2.3 V and -20 C the same command gives a peak DNL of 0.387 LSB on average and 0.490 LSB at worst (sample 2), a peak INL of 0.476 LSB on average and 0.593 LSB at worst (sample 10), and D and OVR right in every sample, so every row of that set is met (22.7 minutes on eight jobs). make mismatch_long has not run on it.

The total power is the goal's sum of converter_sine's 50.50 mW at tt and the routed encoder's 2.38 mW. The encoder's figure assumes that every comparator output changes on half the cycles, which is about what a full-scale sine gives on the fine comparators (0.55) and twice what it gives on C24, C40 and W.

On the extracted core the gain-stage offset sigma over the 30 samples is 0.83 mV. A scratch run of the kit's mismatch model on 100 single npn13G2 devices at 1.2 uA, the gain stage's current a unit, gives 2.6 mV of Vbe sigma a device, so a 48-unit transistor has 0.38 mV and the four transistors that meet at a crossing 0.75 mV, with about 0.1 mV more from the emitter resistors. A sigma over 30 samples has a standard error of about 13 %, and one over 20 about 16 %. The folder, comparator and ladder sigmas are the project's own rows, measured for the model's draws.

The comparators' four-unit preamps halve their offsets in the DC rows but load the ring taps four times as much, and the folders' eight-unit pairs double the collectors on the ring's drivers and the bases on the gain stages. These set the front end's bandwidth, 0.34 GHz at tt against the 1.2 GHz design target, and they are where the larger ring delay spread and the larger coarse lead come from. On the tt parameters of commit 7e69d2d, before the redraw, the model put the cost of the ring's tap delay spread at about 1 dB of SNDR at 97 MHz, and that of the front end's bandwidth at about 0.75 dB, because every fine signal is delayed alike (doc/model.md).

The full scale is not trimmed. Over CI's 20 mismatch samples at tt the LSB moves by 0.62 % sigma (12.389 to 12.673 mV a code, frontend_dc on the extracted core in the CI run of commit d8fa2b7), mostly from the VBH reference's four units against the ladder sink's 20 (doc/notes/overrange-beyond-full-scale.md). The OVR thresholds sit on the ladder's ends and follow the span, from -407.7 to -396.0 mV and from +396.9 to +405.0 mV over the same samples, so in every sample OVR was high at +/-410 mV and low at +/-390 mV, with 2.3 mV to spare in the worst (sample 18 at -410 mV). Since the span's redraw the span holds over process, supply and temperature: without mismatch the OVR thresholds lie between +/-392.7 mV (slow silicon, 2.3 V, 85 C) and +/-405.0 mV (fast silicon, 2.7 V, -20 C) over the whole range, against +/-374.9 to +/-424.2 mV before it (doc/notes/span-temperature.md). Adding those shifts to the spread of CI's set, plan for OVR to change state anywhere between about +/-389 and +/-414 mV, and for the full scale to follow the span by the same amounts.

## Curves

The DNL and INL at tt, from the masters' transition levels of frontend_dc's DC sweep (extracted core, the whole CI run of commit 8f7c840, before the span's redraw, which left the peak DNL at tt at 0.141 LSB and moved the peak INL from 0.159 to 0.158 LSB), with the model's levels from its own slow ramp beside them (the model bench at tt, same run):

![DNL and INL at tt](dnl_inl.png)

The output spectrum of converter_sine at each corner, 26.5625 MHz and 128 samples, on transistors (extracted core, same run):

![Output spectrum on transistors](spectrum.png)

The model's output spectrum at 97.02 MHz, 4096 samples, with each corner's fitted parameters (the model bench, same run):

![Model output spectrum at 97 MHz](model_spectrum.png)

The model's DNL and INL from a 4096-sample ramp histogram, and its SNDR against input frequency from 10 to 100 MHz, without mismatch (`make model_linearity` on the tt parameters of the model bench in the CI runs of commits 5acc049 and ad08584, doc/model.md). The SNDR falls from 37.2 dB at 10 MHz to 34.0 dB at 99.95 MHz:

![Model linearity and SNDR against frequency](model_linearity.png)

The model's SNDR at 97 MHz over the folders' gain and linear range, from a quarter to twice the design point, which is marked, with the mean of four seeded draws of mismatch and noise at each point, the range cut where gain times range passes the folder outputs' 217 mV of headroom (hatched) and the folder pole moving inversely with the gain (`make model_sweep`, same parameters, doc/model.md). Along the design's output limit a lower gain with a wider range gives up to 0.4 dB more, and a higher gain loses fast:

![Model SNDR over folder gain and linear range](model_sweep.png)

The drawn input core (639.5 um by 574.2 um, doc/layout.md) and the routed encoder (141.60 um by 141.60 um with its power ring, 5,218 um2 of cells, `make flow` and `make flow_png`):

![Input core layout](layout.png)

![Encoder layout](encoder_layout.png)

## Noise

The input-referred noise is an estimate from ngspice's .noise analysis, because ngspice has no periodic noise analysis and its devices are silent in transient. frontend_noise holds the whole converter with the clock held (CLKP low), so every master tracks, and takes the noise at comparator 13's preamp output with the input at -25 mV, where G7 crosses through folder FD onto the fine signal that comparator 13 reads. The output noise is referred to the source's open-circuit voltage and integrated from 1 to 100 MHz. The receiver's two 50 ohm source resistors are left noiseless, since their noise is the receiver's; with them the figure would grow by about 12.8 uV in quadrature.

| figure (frontend_noise, extracted core, .noise estimate, CI run of commit 8f7c840) | tt | slow | fast |
| --- | --- | --- | --- |
| input-referred noise, 1 to 100 MHz | 61.8 uV rms | 54.1 uV rms | 71.6 uV rms |
| SNR that this noise alone allows, full-scale sine | 73.2 dB | 74.4 dB | 71.9 dB |
| gain from the input to the preamp output at 10 MHz | 10.8 | 16.5 | 7.0 |

The quantisation noise of 6 bits is 3.6 mV rms, 50 to 67 times the thermal noise, so the thermal noise costs well under 0.01 dB of SNDR. At tt G7's input transistors give 39 % of the output noise power, its emitter and load resistors 31 %, folder FD 14 %, comparator 13's preamp 7 % and the ring 6 % (the per-device summary of a scratch run of the deck before the folders and the ring were redrawn; it was not run again). The noise of a clocked comparator at its decision, and the clock's jitter, are not in this figure.

## Changes from the 1997 converter

The front end follows Compiet's bipolar folding converter ("Design of a low power 100MHz, 8-bit, bipolar, folding Analog-to-Digital Converter", chapters 6 to 8), moved onto npn13G2.

| item | 1997 converter | SLIF | reason |
| --- | --- | --- | --- |
| resolution | 8 bits, 100 MS/s | 6 bits, 200 MS/s | the receiver's IF path needs 5 effective bits at twice the rate |
| folding | 9 (three times three, cascaded) | 4, in one level | 16 gain stages and 16 fine comparators cover 6 bits; a cascaded two-level folder toward 8 bits comes next |
| folder bias | odd folding factor, no dummy | one dummy pair a folder | an even folder needs the dummy to centre its output swing (Compiet, section 7.1) |
| supply | one 3 V supply | 2.5 V analog, 1.2 V logic | SG13G2's CMOS runs at 1.2 V, and the analog stacks need the rest |
| logic | ECL | synthesised encoder in 1.2 V CMOS, level shift in every comparator | the encoder is synthesised and routed with the kit's cells |
| breakdown | not a constraint | no npn above 1.5 V collector to emitter | npn13G2's BVceo; every sink under an AVDD-hung node carries 0.35 V on its emitter resistor or sits under a cascode |
| folder outputs | emitter followers into the ring | the folder's 1.6k loads drive the ring | three stacked Vbe do not fit in 2.3 V at -20 C |
| bias over temperature | a bandgap-derived bias that holds each stage's gain (Compiet, section 9.1) | currents that track 1/rsh, with the folder tails on rsil so that they fall 15 % from 27 to 85 C | a stage gain held over temperature needs a swing that grows with it, which the 2.3 V stack cannot take at 85 C, so only the folder pairs' linear range is held (doc/notes/edge-transitions-temperature.md) |

## Design notes

Self-heating is on in the input core, in its schematic and in the extracted netlist that every bench simulates (an input unit heats by about 15 mK, a tail or cascode by under 1 K). Every other npn13G2 instance has self-heating off (selft=0): no such device heats by more than about 5 K by hand estimate, and that effect has not been simulated in the converter. The gain stages use 48 separate unit instances a transistor, since instances made with m share one mismatch draw. Each design failure met so far is kept under doc/notes/ with its cause and fix.

## Cells

| cell | file | contents |
| --- | --- | --- |
| input_core | spice/input_core.spice (generated by tools/gen_input_core.py), layout/input_core.py | ladder, a sink of 20 units, MIM tap decoupling, 16 quad gain stages with cascodes and loads; simulated as its extracted netlist with parallel units merged |
| input_core_units | build/spice/input_core_units.spice and build/gds/input_core_units.gds (written with the two above) | the same schematic and drawing under another name, simulated unit by unit as signoff extracts it, for the mismatch benches |
| folder | spice/folder.spice | one four-times folder with pairs of eight units a side and 339 ohm of degeneration, tails of four units on rsil emitter resistors, a dummy pair and 1.6k loads, used 4 times |
| interp_ring | spice/interp_ring.spice | 32 ring segments and the series resistors |
| coarse | spice/coarse.spice | 4 coarse quads, two one-fold stages and the two-fold window with delay capacitors, and the two overrange quads of 24 units a transistor at -400 and +400 mV |
| comparator | spice/comparator.spice | preamp, master and slave latches, level shift to DVDD CMOS, used 21 times |
| clock_buffer | spice/clock_buffer.spice | cascoded CML receiver, comparator clock lines, DCLK |
| bias | spice/bias.spice | VBH from a reference of four units and VBL, from IREF, and VCAS from a divider between AVDD and REFT |
| folder, coarse and comparator, merged and unit by unit | build/spice/*_merged.spice and build/spice/*_units.spice (written by tools/unit_cells.py in `make netlists`) | the three cells with their parallel units merged, which every bench without mismatch simulates, and unit by unit under the names folder_units, coarse_units and comparator_units for the mismatch samples of frontend_dc, folder_offset and comparator_offset |
| slif | spice/slif.spice | analog top level |
| encoder | rtl/encoder.sv | bubble correction, the fine code read in the window of the circular code that holds its edge, coarse select, clamps, reset |
| encoder flow | flow/config.mk, flow/constraint.sdc, flow/run_flow.py | the stock OpenROAD flow's design configuration, constraints and script |

## Testbenches

Every bench is a plain ngspice deck under `benches/`, run by `signoff` at the typical, slow and fast corners of the specification (tt: 2.5 V, 1.2 V, 27 C; slow: ss with the worst-case resistor, capacitor and HBT corners, 2.3 V, 1.14 V, -20 C; fast: ff with the best-case ones, 2.7 V, 1.26 V, 85 C). The whole-converter benches are written by `tools/gen_converter_benches.py`, and bias_loop, powerup and clock_stopped by `tools/gen_bias_benches.py`. Both list every npn's collector and emitter for vce_max_v. The ring and front-end block benches (ring_delay, folder_knee, stage_headroom and frontend_ac) are written by `tools/gen_block_benches.py`, which copies their instances of the converter's cells from the top level of spice/slif.spice and sizes their loops over the gain stages and the ladder sink's units by the constants of `tools/gen_input_core.py`. ladder_offset is written by `tools/gen_input_core.py` from the same lines that draw the ladder in spice/input_core.spice.

In the netlist column, "extracted core, merged" means the drawn input core's extraction with its parallel units merged, and the folder, coarse and comparator schematics merged the same way (build/spice/*_merged.spice), with the other cells as schematics. Merging gives the same codes and takes the converter from 4,672 npn to 757 instances (tools/unit_cells.py). The benches that draw mismatch take their cells unit by unit, because copies made with m share one mismatch draw. signoff's table.md and values.csv call all of these "schematic". The benches integrate by Gear (doc/notes/gear-timestep.md), and the transient benches hold the step study's options and step pacer (doc/notes/transient-step-study.md).

| bench | netlist | what it does |
| --- | --- | --- |
| converter_sine | extracted core, merged | whole converter with the encoder in Icarus, 128-sample coherent sine of 17 cycles (26.5625 MHz, 0.78 V pp); prints enob, sndr_db, power_mw and vce_max_v |
| converter_ramp | extracted core, merged | whole converter on a ramp of 0.5 LSB a sample from -0.42 V to +0.42 V (135 samples); prints missing_codes and vce_max_v. The DNL rows hold every code at least 0.5 LSB wide, so the step cannot skip one |
| converter_overload | extracted core, merged | whole converter with the encoder, 121 ns: four cycles of a full-scale sine at 98.4375 MHz from the operating point at its negative peak, raised to twice full scale (1.6 V pp) over the fifth cycle, three cycles there, and one cycle of twice full scale at 26.5625 MHz; prints vce_nyquist_v, vce_overrange_nyquist_v and vce_overrange_v, each with its device, and overrange_errors, the words whose D is not 0 or 63 with OVR high while the input stays beyond +/-450 mV over the 1.5 ns before the sampling edge, or whose OVR is high while it stays within +/-350 mV |
| converter_square | extracted core, merged | whole converter with the encoder, 78 ns: from -0.8 V held at DC (the operating point), two periods of a 1.6 V pp square wave at 26.5625 MHz with 100 ps edges; prints vce_step_rise_v (the first half period, after the rising step from the DC overload) and vce_square_v (the rest), each with its device, and overrange_errors from the first valid word after reset, judged as converter_overload's. Rows set the input common mode's offset (cm_offset), the level of the first edge (step_level) and the run's end (stop_time): the _common_mode rows move the common mode to either end of its range, and vce_cross_rise steps to +0.6 V and ends after the step's half period, judging VCE alone |
| converter_step | extracted core, merged | whole converter with the encoder, 102 ns: from +0.8 V held at DC, a falling step with a 100 ps edge held for half a period of 26.5625 MHz, three cycles of twice full scale at 98.4375 MHz from that negative peak, a 100 ps edge to -0.6 V held as long, and three cycles of 1.5 times full scale at 98.4375 MHz; prints vce_step_fall_v, vce_double_nyquist_v and vce_middle_nyquist_v, each with its device, and overrange_errors as converter_square. It takes the same three parameters, and vce_cross_fall steps to -0.6 V |
| converter_recovery | extracted core, merged | whole converter with the encoder, 102 ns: from -0.8 V held at DC past the first valid word, a 100 ps edge at 36.5 ns to the middle of code 47 (+193.75 mV), 0.9 ns before the sampling edge at 37.5 ns, held for 11 sampling edges; prints the words before and after the step, overload_words_wrong (valid words before the step not 0 with OVR high), recovery_code (the word of the eleventh edge after the step) and recovery_edges (the edges after the step, counted from the first, until D equals that word and keeps it), and vce_recovery_v with its device |
| frontend_dc | extracted core and every cell unit by unit | DC sweep of the whole converter, its input core, folders, coarse channel and comparators unit by unit, with the clock held (masters tracking), from a balanced input down to -0.6 V and then up to +0.6 V, the rising pass read; transition levels from every comparator's master outputs, so that the comparators' own offsets count (dnl_max_lsb, inl_max_lsb), the same from the ring taps (ring_dnl_max_lsb, ring_inl_max_lsb), codes 1 and 62, coarse thresholds, the decoded code at the middle of codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63, the code and OVR at eight points beyond full scale (ovr_errors), and the LSB between the end transition levels against 12.5 mV (lsb_error_percent) |
| gain_offset | extracted core unit by unit, merged folders | input core (unit by unit) with its folders, narrow DC sweep at G7's crossing; offset_mv of one stage a mismatch sample |
| folder_offset | folder unit by unit, bias (schematics) | one folder unit by unit on the bias cell, its pairs driven by ideal sources at the stage outputs' 2.062 V common mode, each pair swept through its zero with the pairs below it at +0.387 V and those above it at -0.387 V; offset_mv_0 to offset_mv_3 at the stage outputs, and offset_mv of pair 1 |
| comparator_offset | comparators unit by unit, clock buffer and bias (schematics) | four comparators unit by unit, each on its own 1.4k a side at AVDD - 0.5 V, clock held with CLKP low through the clock buffer; the input at which each master's output crosses zero (offset_mv_0 to offset_mv_3, and offset_mv of the first). The latch's regeneration is not included |
| ladder_offset | the ladder's and sink's devices as drawn, bias (schematic) | the drawn ladder and sink without the tap decoupling, REFT at 1.6375 V through 2 ohm, VBH from the bias cell, operating point; seg_mv_1 to seg_mv_16 and tap_error_mv, the error of LT8 from the midpoint of REFT and LT16 |
| input_core_dc | extracted core (signoff/input_core.toml) | input core with its folders, DC sweep over +/-420 mV; crossing_error_lsb of the 16 stage crossings from their endpoint line (signoff/input_core.toml, extracted) |
| ring_delay | ring, comparators, clock buffer and bias (schematics, comparators merged) | interpolation ring driven by the folder loads at 4 x 97 MHz; every tap's source resistance and the delay spread of the 16 fine signals |
| folder_knee | extracted core, merged | folding signal gain, linearity over 37.5 mV of a crossing, and knee |
| stage_headroom | extracted core, merged | least VCE of the gain-stage inputs, cascodes, tails and folder devices over the range and 10 % over range |
| cascode_floor | extracted core, merged | the front end of stage_headroom at DC with the input core's cascode bases on a source of their own, swept from 0.1 V under VCAS to 0.8 V over it at three inputs 2 mV apart around stage 8's crossing; prints the stage's gain with its cascodes at 0.4 V and the cascode VCE at which the gain falls to 95 % (cascode_floor_v) and 99 % of it (signoff/long/slif_long.toml, `make cascode_floor`) |
| ladder_dynamic | extracted core, merged | ladder tap error with a full-scale 97 MHz input |
| frontend_ac | extracted core, merged | bandwidth and delay of the fine path and of the coarse path |
| comparator | comparators merged and clock buffer (schematics) | decisions at +/-15 mV, output delay after the sampling edge, currents |
| clock_buffer | clock buffer and comparators merged (schematics) | clock lines with the 21 comparators as load, DCLK delay and duty |
| bias_loop | extracted core, merged | loop gain of the VBH and VBL reference loops by Tian's method, broken at the reference bases, with the whole converter on the lines; crossover and margin of each, and phase_margin_deg |
| powerup | extracted core, merged | whole converter while AVDD, DVDD, IREF and REFT ramp up and down in the orders of Power-up, power-down and the clock, clock parked, at most 5 ns a step, each state at full AVDD held 50 ns; vce_max_v overall and for each order |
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
