# SLIF8

SLIF8 is the 8-bit, 200 MS/s member of SLIF, on the same ports, supplies, clock and full scale (0.8 V pp, so one LSB is 3.125 mV), with D[7:0]. Its front end is the cascaded folder of the 1997 thesis (sections 3.2, 3.3 and 7.1 to 7.4): 36 gain stages 25 mV apart, 12 three-times folders, four three-times combiners that give nine-times folding signals, and a circular ring that interpolates them by eight into 32 fine signals. Every analog block is a transistor schematic sized for tt to the matching budget of [SLIF8 matching and speed budget](slif8-budget.md), no block is drawn, and the rows are the project's own (signoff/slif8.toml, not locked).

```
VINP/VINN --> input_core8: 36-tap rppd ladder (3 mA, 430 pF of MIM), 36 quads G0..G35, 64 npn a transistor
          --> 12 folder3 T(j,m) on G(j+4m), G(j+4m+12), G(j+4m+24), three pairs of 8 units a side
          --> the 12 folder outputs averaged through 2.2k in a ring of their phases
          --> 4 combiner3 C0..C3 on T(j,0..2), polarity (+, -, +), nine crossings 100 mV apart
          --> interp_ring8: 64 rppd segments of 160 ohm, 8 a gap, delay-equalising series resistors
          --> 32 fine comparators (comparator8) ------------------------------------------------+
VINP/VINN --> coarse8: 8 of SLIF's coarse quads at codes 16, 48, ..., 240, each with a folder and a combiner stage --+--> encoder8 --> D[7:0], OVR
                   --> 8 coarse comparators -----------------------------------------+
CLKP/CLKN --> clock_buffer8 (two of SLIF's buffers, 20 comparators each) --> comparator clocks, DCLK
IREF, REFT --> bias8, ladder
```

## Results in CI

Every figure in this table is from the whole `.ci/run` of commit 8f7c840 on a clean clone (its values.csv), on the schematics with their parallel units merged (the netlist column). The coarse comparators are SLIF's cell and the fine ones comparator8. Rows that miss their limit stand in signoff/pending with their figures.

| figure | netlist | limit (the project's own) | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| ENOB, 32-sample sine of 5 cycles, 31.25 MHz (converter8_short) | merged schematics | 6.5 at tt | 6.811 (6.764 with trtol = 0.5, one code apart: not converged in time step, doc/notes/slif8-step-check.md) | | |
| highest npn VCE (converter8_short), on xcore.xqb2_35 | merged schematics | 1.5 V | 1.408 V | | |
| power, AVDD, DVDD, REFT and IREF, without the routed encoder8 (converter8_short) | merged schematics | 110 mW at tt (75 mW stretch, not met) | 104.7 mW | | |
| peak DNL, levels at the masters (frontend8_dc) | merged schematics | 0.5 LSB | 0.086 LSB | 0.095 LSB | 0.073 LSB |
| peak INL, endpoint (frontend8_dc) | merged schematics | 1.0 LSB | 0.149 LSB | 0.1825 LSB | 0.138 LSB |
| D and OVR wrong at ten points from -800 to +800 mV (frontend8_dc) | merged schematics | 0 | 0 | 0 | 0 |
| zero crossings of one combiner, 100 mV apart (combiner8_dc) | folder3 and combiner3 on ideal stages | 9 | 9 | 9 | 9 |
| spread of the fine signals' delays into the comparators (ring8_delay) | ring and bias schematics, comparators merged | 6 ps (design target) | 4.14 ps | 4.71 ps | 3.58 ps |
| coarse lead over the fine path at 100 MHz, as a magnitude (frontend8_ac) | merged schematics | 100 ps (design target) | 8.9 ps | 14.7 ps | 26.6 ps |
| bandwidth, input to fine signal 28 (frontend8_ac) | merged schematics | printed, no limit | 0.203 GHz | 0.179 GHz | 0.233 GHz |
| largest dynamic ladder tap error, full-scale 97 MHz input (ladder8_dynamic) | merged schematics | 0.8 mV (design target) | 0.753 mV | 0.761 mV | 0.739 mV |
| highest npn VCE of the input core, folders and coarse channel under that input (ladder8_dynamic) | merged schematics | 1.5 V | 1.201 V | 1.063 V | 1.453 V |
| least gain-stage input VCE over the range and 10 % beyond it (stage8_headroom) | merged schematics | 0.4 V (design target), and at 2.3 V and 85 C: 0.4018 V | 0.5895 V | 0.4382 V | 0.7382 V |
| least cascode VCE, same sweep (stage8_headroom) | merged schematics | printed, no limit | 0.278 V | 0.285 V | 0.262 V |
| largest forward base-collector bias of the folders' units (stage8_headroom) | merged schematics | printed, no limit, at 2.7 V and 85 C | | | 0.439 V |
| highest npn VCE of the input core, folders and combiners over that sweep (stage8_headroom) | merged schematics | 1.5 V | 1.046 V | 0.978 V | 1.327 V |
| wrong decisions at +/-8 mV and after +/-150 mV (comparator8) | comparator8 among 39 others | 0 | 0 | 0 | 0 |
| CMOS output after the sampling edge (comparator8) | as above | 1.0 ns | 0.67 ns | 0.75 ns | 0.60 ns |
| AVDD current of one comparator8 (comparator8) | as above | 0.38 mA at tt | 0.351 mA | | |
| highest forward base-collector voltage in comparator8 (comparator8) | as above | 0.4 V (design target) | 0.468 V, missed | 0.643 V, missed | 0.468 V, missed |
| load on a ring tap at 100 MHz against SLIF's comparator (comparator8_input) | comparator8 and SLIF's comparator | 2 times | 1.30 | 1.20 | 1.41 |
| offset sigma at the tracking master, 30 samples (comparator8_offset) | comparator8 unit by unit | printed, no limit | 1.462 mV | | |
| least phase margin of the VBH and VBL loops (bias8_loop) | merged schematics | 45 deg | 73.7 deg | | |
| highest npn VCE at power-up and power-down (powerup8) | merged schematics | 1.5 V | 1.369 V | | |
| highest npn VCE with the clock stopped or parked (clock8_stopped) | merged schematics | 1.5 V | 1.247 V | | |
| VBH with the clock stopped or parked against running (clock8_stopped) | merged schematics | printed, no limit | 0.000 mV | | |
| encoder8 words wrong with ideal comparators, 1,280 checked (encoder8_tb) | RTL | 0 | 0 | | |
| largest code error, one wrong fine comparator at any code (encoder8_tb) | RTL | 1 code | 1 | | |
| largest code error, two adjacent wrong fine comparators at any code (encoder8_tb) | RTL | 6 codes | 3 | | |
| D or OVR not cleared in reset, or unknown after the first valid word (encoder8_reset) | RTL in Icarus | 0 | 0 | | |

converter8_short at slow and fast, which CI does not run, gave 6.219 and 6.956 bits (third harmonic -39.64 and -44.95 dBc), 1.278 and 1.523 V, and 87.6 and 124.6 mW on the second sizing (`signoff sim` on commit 8f7c840), against 6.698 and 7.125 bits, 1.269 and 1.523 V, and 87.0 and 123.8 mW on the first (commit 92eb325). The second sizing costs 0.48 bit at slow. Copies of that run folder with one cell put back to the first sizing's, every other setting the same, give 6.533 bits with the 160 ohm ring alone, 6.686 with the new combiners alone and 6.698 with both put back, as the first sizing gave without the node shunt, so the shunt moves nothing there and the loss comes from the two changes together ([budget](slif8-budget.md), Speed budget). The 1.523 V at fast is over the 1.5 V limit, on G35's input transistor (doc/notes/slif8-vcas-reft.md), and stands in signoff/pending under vce8_sine.

## Sized to the matching budget

The first cut converted, but over its 20 mismatch samples its DNL and INL missed in 16 and 5 of them. The cells are now sized to the budget in [SLIF8 matching and speed budget](slif8-budget.md), which measures each block's offset on a bench of its own and predicts the 20-sample set with a seeded Monte Carlo in a few seconds (`make slif8_budget`). The changes are these.

| block | first cut | sized | why |
| --- | --- | --- | --- |
| fine comparators | SLIF's comparator, 2.3 to 2.5 mV at its input | comparator8: 8 preamp units a side with neutralising dummies, 4.33k loads, a 4-unit master pair, 1.575 mV | adjacent codes come from adjacent comparators, so their offset sets the DNL |
| ring | 400 ohm segments | 160 ohm segments, 2.5 um wide, series resistors refitted (133 ohm and 3 um in the first sizing) | comparator8's load widened the delay spread to 24 ps; the lower ring costs gain into the comparators, 29 % at 133 ohm |
| combiners | 565 ohm, 150 uA tails, 4 units a side | 250 ohm, 250 uA tails, 8 units a side (300 ohm and 225 uA in the first sizing) | gain and a 0.33 V limit into the ring, and a smaller combiner offset |
| folders | no averaging | the 12 outputs averaged through 2.2k in a ring of their phases | spreads each stage's and folder's offset over its neighbours |
| ladder | 2 mA, 6.25 ohm segments, 350 pF | 3 mA, 4.16 ohm segments of 60 by 0.69 um, 430 pF where the charge enters | dynamic tap error under 0.8 mV |
| coarse channel | SLIF's quads with 0.73 pF MIM loads | SLIF's quads, each with a folder and a combiner stage | its delay follows the fine path's at every corner |
| VCAS | 0.9 x AVDD | REFT + 0.804 x (AVDD - REFT), from a divider at a quarter of SLIF's impedance | input headroom at 2.3 V |

The second sizing, the 160 ohm ring and the combiners of 250 ohm with 250 uA tails, raises the gain into the comparators to 6.04 on average and 5.83 at least, against 4.92 and 4.74. Over the 20-sample set it meets the DNL in every sample and misses the INL in 3 (1.119 LSB at worst), where the first sizing missed both (Long records). Its converter decks hold a 1 Tohm node shunt, without which converter8_short's operating point failed on these cells (doc/notes/slif8-operating-point-shunt.md).

comparator8 (spice/comparator8.spice) keeps SLIF's master-slave latches, level shift and output, and its ports. The kit draws one 10 % area error for every npn13G2 instance whatever its Nx, so a pair's offset falls only with the number of instances. A scratch bench that switched the kit's mismatch off in every device but one group put SLIF's comparator's offset at 1.96 mV from its preamp pair, 1.34 mV from its single-unit master pair and 0.23 mV from its loads. comparator8's dummies cancel the Miller part of its pair's base-collector capacitance, so a tap sees 1.30 times SLIF's comparator's load. With eleven preamp units a side comparator8 had 1.35 mV but put 71 fF on a tap, and the short sine's third harmonic rose until it missed its 6.5-bit row (doc/notes/comparator8-enob.md), so it has eight.

The combiners' outputs now sit 0.5 V under AVDD, against 0.30 V before, because their tails rose to 250 uA on the same 1.33k loads. Their limit of 0.33 V keeps each output linear over the 25 mV to its neighbour's crossing at the higher gain. The folders' averaging ring links T(j, m) to the folder of the next phase, and its last link crosses over to the first folder's inverted output, because the twelfth phase's neighbour is the first folder's next crossing, which has the other polarity. It has no ends, so it adds no bow to the transfer, which averaging at the stage outputs did (doc/notes/stage-output-averaging.md).

The REFT-referred VCAS keeps the inputs 0.4 V at 2.3 V and 85 C, but at 2.7 V it lifts G35's input transistor to 1.523 V in converter8_short at fast, over the 1.5 V limit (doc/notes/slif8-vcas-reft.md). The long records have not run on the sized front end.

## Long records

`make slif8_long` runs the records that are too long for CI's share, in three parts, each with its own run folder under build/slif8_long, and `make slif8_join` checks the joined sine against the same record run whole. They ran once, as listed below, and their failures are recorded with them.

| part | what it runs | commit | wall time | CPU minutes |
| --- | --- | --- | --- | --- |
| `make slif8_records` | the 128-sample sine and the ramp over all codes at every corner, in segments | 994ab51 | 131.9 min | 550.9 |
| `make slif8_join`, its run | the 128-sample sine run whole at tt | 994ab51 | 56.3 min | 27.8 |
| `make slif8_points` | the bias loops at slow and fast, power-up and the stopped clock at every corner's supply and both temperature ends | 86212fd | 36.5 min | 48.2 |
| `make slif8_mismatch` | gain8_offset on 30 samples and frontend8_dc_units on 20, at tt | f84a97b | 141.1 min | 383.6 |
| `make slif8_mismatch`'s frontend8_dc_units, first attempt on the sized front end | frontend8_dc_units on the 20-sample set at tt, eight samples at a time | 92eb325 | 55.9 min | 350.6 |
| `make slif8_mismatch MISMATCH_JOBS=7`, second sizing | gain8_offset, ladder8_offset, fold8_offset and frontend8_dc_units at tt, seven jobs, other runs beside it for most of its time | 8f7c840 | 73.5 min | 425.0 |
| `make slif8_fast`'s run (`signoff sim`), second sizing | converter8_fast at tt | 8f7c840 | 13.8 min | 9.9 |
| `make slif8_points`, second sizing | as above, alone on the machine | 8f7c840 | 14.4 min | 40.9 |
| fold8_offset and frontend8_dc_units of `make slif8_mismatch`, third attempt (`signoff sim ... -j 6`) | the folders' and combiners' pairs at 12 units a side, in a copy of the tree | 7ce914a and the two cells | 175.1 min, sample 7 stopped at 60 minutes and run again by hand | 746.9, without the second run of sample 7, which was not timed |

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
| least phase margin of the VBH and VBL loops, second sizing (bias8_loop) | merged schematics | 45 deg | 73.7 deg | 76.8 deg | 70.1 deg |
| highest npn VCE at power-up and power-down, at -20 C and 85 C, second sizing (powerup8) | merged schematics | 1.5 V | 1.441 V; 1.443 V | 1.455 V; 1.445 V | 1.431 V; stopped at 85 C |
| highest npn VCE with the clock stopped or parked, at -20 C and 85 C, second sizing (clock8_stopped) | merged schematics | 1.5 V | 1.305 V; 1.216 V | 1.305 V; 1.182 V | 1.332 V; 1.429 V |
| VBH with the clock stopped or parked against running, at both temperatures, second sizing (clock8_stopped) | merged schematics | printed, no limit | at most 0.001 mV | at most 0.002 mV | at most 0.001 mV |
| gain-stage offset sigma, G17, 30 samples (gain8_offset) | input_core8 unit by unit | 0.9 mV | 0.560 mV | | |
| peak DNL, levels at the masters, mismatch samples (frontend8_dc_units) | unit by unit | 0.5 LSB in every sample | 0.414 to 1.059 LSB, over 0.5 in 16 of 20, missed | | |
| peak INL, endpoint, mismatch samples (frontend8_dc_units) | unit by unit | 1.0 LSB in every sample | 0.662 to 1.379 LSB, over 1.0 in 5 of 20, missed | | |
| D and OVR wrong beyond full scale, mismatch samples (frontend8_dc_units) | unit by unit | 0 | 0 in 20 | | |
| peak DNL over the 20-sample set, sized front end, commit 92eb325 (frontend8_dc_units) | unit by unit | 0.5 LSB in every sample | 0.303 to 0.502 LSB, over 0.5 in 1 of 20 (0.5017), missed | | |
| peak INL over the 20-sample set, sized front end, commit 92eb325 (frontend8_dc_units) | unit by unit | 1.0 LSB in every sample | 0.464 to 1.177 LSB, over 1.0 in 3 of 20, missed | | |
| D and OVR wrong beyond full scale, sized front end (frontend8_dc_units) | unit by unit | 0 | 0 in 20 | | |
| peak DNL over the 20-sample set, second sizing, commit 8f7c840 (frontend8_dc_units) | unit by unit | 0.5 LSB in every sample | 0.272 to 0.429 LSB, met | | |
| peak INL over the 20-sample set, second sizing, commit 8f7c840 (frontend8_dc_units) | unit by unit | 1.0 LSB in every sample | 0.412 to 1.119 LSB, over 1.0 in 3 of 20, missed | | |
| D and OVR wrong beyond full scale, second sizing (frontend8_dc_units) | unit by unit | 0 | 0 in 20 | | |
| peak DNL over the 20-sample set, third attempt: pairs of 12 units in the folders and combiners, a copy of commit 7ce914a's tree, not landed (frontend8_dc_units) | unit by unit | 0.5 LSB in every sample | 0.237 to 0.420 LSB, met | | |
| peak INL over the 20-sample set, third attempt, not landed (frontend8_dc_units) | unit by unit | 1.0 LSB in every sample | 0.443 to 0.872 LSB, met | | |
| D and OVR wrong beyond full scale, third attempt (frontend8_dc_units) | unit by unit | 0 | 0 in 20 | | |
| ENOB and third harmonic, 32-sample sine of 15 cycles, 93.75 MHz (converter8_fast, make slif8_fast), first cut, sized front end and second sizing | merged schematics | printed, no limit | 1.42 bits, -19.84 dBc; 3.87 bits, -28.76 dBc; second sizing 3.66 bits, -28.07 dBc | | |

The records of make slif8_records and make slif8_join ran on commit 994ab51, with coarse8's first delay capacitors of 18 um a side; CI's converter8_short reads the same 32 codes with the 22 um ones (CI runs of commits ac92d06 and 9599154). The sine and ramp segments each start from the negative peak or the ramp's bottom, where the operating point converges, blend into their own part of the record over two cycles of reset, and read their codes from sample index 16, after eight cycles of warm-up (doc/notes/slif8-segments.md). That warm-up is too short. Every overlapping code that differs is the later segment's first sample, one code apart, and the record run whole at tt differs from the joined one at one sample, by one code, which moves ENOB by 0.024 bit. The segment's codes are the same with trtol = 0.5, so the difference is the converter's state 16 to 21 cycles after its clock starts, not the time step. The overlap and join rows stay missed until a longer warm-up is set from a measured settling time.

powerup8 stopped with 'timestep too small' at 85 C at tt and fast, at 2.28 and 2.17 us in the first AVDD ramp, as SLIF's powerup once did (doc/notes/powerup8-hot-timestep.md). On the second sizing (make slif8_points on commit 8f7c840's circuit) the point at tt and 85 C runs to its end, at 1.443 V, and the one at fast and 85 C stops at 2.171 us, naming xcore.xqcn35; the cause was not separated by a run. The four other points passed, and CI's point at tt and 27 C passes. On the first cut the DC sweep on the mismatch set missed its DNL row in 16 of its 20 samples, by the comparators' offsets behind an input-to-ring gain of about 5 where the plan asks 8, and its INL in 5 (doc/notes/slif8-mismatch-benches.md). On the sized front end it misses in 1 and 3 samples, on the second sizing the INL in 3, and the third attempt, with the folders' and combiners' pairs at 12 units a side, meets both in every sample in a copy of the tree but waits for coarse8's stages to be slowed with its fine path before it lands (doc/slif8-budget.md).

SLIF8's gain stage reaches 3.4, not the twice SLIF's gain that the plan's matching budget assumed, because a degenerated quad with SLIF's 0.4 V swing tops out near 3.9 (doc/notes/slif8-stage-gain.md). The first whole converter read code 0 at every sample until encoder8's d_cosim wrapper took its 42 inputs on two ports, because Icarus carries at most 32 bits a port (doc/notes/cosim-vector-width.md). The model of SLIF8 and its two rows are still to come, and stand in signoff/pending.

## Cells and benches

| cell | file | contents |
| --- | --- | --- |
| input_core8 | spice/input_core8.spice (generated by tools/gen_input_core.py with SLIF8's sizes) | 35 ladder segments of 4.16 ohm at 3 mA, 430 pF of tap decoupling in 72 MIM squares, a sink of 30 units, 36 quads with cascodes and loads |
| folder3, combiner3 | spice/folder3.spice, spice/combiner3.spice | the two folding levels, three pairs each: folders of 8 units a side with a gain near 1.4, their loads under a 0.3 V common-mode drop; combiners of 8 units a side, 250 ohm and 250 uA tails, a gain near 2.9 and a 0.33 V limit into the ring |
| interp_ring8 | spice/interp_ring8.spice (generated by tools/gen_interp_ring.py) | 64 segments of 160 ohm and their series resistors |
| comparator8 | spice/comparator8.spice | the 32 fine comparators: SLIF's master-slave comparator with an 8-unit neutralised preamp pair and a 4-unit master pair |
| coarse8 | spice/coarse8.spice, spice/coarse8_stages.spice | eight of SLIF's coarse quads, each followed by a folder stage (coarse8_folder) and a combiner stage with a ring-like divider (coarse8_combiner), about 17 uA a stage on VBH |
| bias8, clock_buffer8 | spice/bias8.spice, spice/clock_buffer8.spice | SLIF's bias cell with followers for SLIF8's lines, and two of SLIF's clock buffers |
| slif8 | spice/slif8.spice (generated by tools/gen_slif8.py) | analog top level, with the 2.2k averaging ring between the folders' outputs |
| encoder8 | rtl/encoder8.sv | bubble correction, the fine code in the window of the 64-place ring, the coarse count k from -1 to 4, clamps, reset |

| bench | netlist | what it does |
| --- | --- | --- |
| converter8_short | merged schematics | whole converter with encoder8 in Icarus, 32-sample coherent sine of 5 cycles (31.25 MHz, 0.78 V pp) from its reset; prints enob, hd3_dbc, power_mw and vce_max_v, and names the npn at the highest VCE, as every SLIF8 transient bench does |
| frontend8_dc | merged schematics | DC sweep with the clock held, from a balanced input down to -0.8 V and up to +0.8 V; the 255 transition levels at the comparators' masters, DNL and INL, the coarse thresholds, and D and OVR at +/-390, +/-410, +/-450, +/-600 and +/-800 mV (ovr_errors) |
| combiner8_dc | folder3, combiner3 and SLIF's bias on nine ideal stages | one combiner's DC transfer: its crossings, their spacing and its limit, and the folders' and combiner's gain, VCE and VCB |
| ring8_delay | ring, comparators merged, clock buffer and bias (schematics) | interp_ring8 driven by eight stand-ins for the combiner outputs (1.33k and a 9 x 97 MHz current each), the 32 fine comparators (comparator8) as load with the clock held; the spread of the fine signals' delays (delay_spread_ps) |
| frontend8_ac | merged schematics | the front end with its bias, ring, coarse channel and 40 comparators, clock held, one AC analysis at CC3's threshold (-50 mV); bandwidth to fine signal 28 (bw_ghz) and the coarse lead at 100 MHz (coarse_delay_diff_ps) |
| ladder8_dynamic | merged schematics | input_core8 with its folders and coarse8 under a full-scale 97 MHz sine; the largest dynamic tap error (tap_error_mv) and each tap's (tap_error_mv_1 to tap_error_mv_35) |
| ladder8_offset | SLIF8's ladder and sink unit by unit, bias8 | `make slif8_mismatch`: each segment's drop and each stage's crossing, t(35 - k) - t(k), against the endpoint line on 20 mismatch samples; the row takes G9 (crossing_error_mv_9) |
| bias8_loop | merged schematics | loop gain of bias8's VBH and VBL loops by Tian's method, with the whole converter on the lines; phase_margin_deg |
| powerup8 | merged schematics | the whole converter while AVDD, DVDD, IREF and REFT ramp up and down in the datasheet's orders, as SLIF's powerup; vce_max_v |
| clock8_stopped | merged schematics | the whole converter with each clock pin held at 1.45, 1.6 and 1.75 V in turn, as SLIF's clock_stopped, the input half an LSB above mid-scale (doc/notes/clock8-stopped-operating-point.md); vce_max_v and the VBH deviation |
| encoder8_tb, encoder8_reset | RTL, Icarus | every code, every single wrong fine comparator and every adjacent pair at every code, coarse thresholds 15 LSB off, inputs to twice full scale; and SLIF's reset test on encoder8 |
| converter8_sine, converter8_ramp | merged schematics | `make slif8_records`: the 128-sample sine of 17 cycles (26.5625 MHz) in four segments of 32 samples, and a ramp of 0.5 LSB a sample over 532 samples (about -0.416 to +0.414 V) in eight of 66, each segment from its own operating point and reset and four samples longer than its stride; benches/converter8_segments.py runs them side by side, joins their codes and prints overlap_mismatches, the codes of overlapping samples that differ |
| converter8_sine_whole | merged schematics | `make slif8_join`: the same 128 samples run whole at tt, which `tools/join_check.py` compares with the joined record (0.02 bit allowed) |
| comparator8 | comparator8 and SLIF's comparator, clock_buffer8 and bias8 | one comparator8 among the 39 other comparators on SLIF8's clock lines, inputs 0.5 V under AVDD through 1.4k, steps of +/-8 and +/-150 mV; errors, delay_ns, iavdd_ma, vce_max_v and vbc_max_v |
| comparator8_offset | comparator8 and SLIF's comparator unit by unit | four of each cell with the clock held, a DC sweep through every master's zero; offset_mv and reference_offset_mv, on 30 samples |
| comparator8_input | comparator8 and SLIF's comparator | the capacitance each puts on a tap at 100 MHz with its inputs in antiphase; input_cap_ff, reference_input_cap_ff and input_cap_ratio |
| fold8_offset | folder3 and combiner3 unit by unit on nine ideal stages, bias8 | `make slif8_mismatch`: every crossing of one combiner and of its three folders against the ideal stages' crossings, on 30 samples; folder_offset_mv and combiner_offset_mv at the middle crossing |
| stage8_headroom | merged schematics | the front end over the range and 10 % beyond it: the least VCE of the stage inputs, cascodes, tails, sinks and the folders' and combiners' pairs and tails, the folders' largest forward base-collector bias and the highest VCE, each with its device |
| converter8_fast | merged schematics | `make slif8_fast`: as converter8_short with 15 cycles (93.75 MHz); enob and hd3_dbc |
| gain8_offset | input_core8 unit by unit, merged folders | `make slif8_mismatch`: G17's input-referred offset on 30 mismatch samples |
| frontend8_dc_units | input core, folders, combiners, coarse channel and comparators unit by unit | `make slif8_mismatch`: frontend8_dc on 20 mismatch samples |
| input_core8_dc | input_core8 (merged) and SLIF's bias | DC sweep of the input core alone, its 36 crossings against their endpoint line; a designer's bench, in no configuration |

The benches are written by SLIF's generators made to take the converter's size (tools/gen_converter_benches.py, gen_block_benches.py and gen_bias_benches.py), except gain8_offset, which is hand-written as SLIF's gain_offset is. The planted fault tests/faults/encoder8_bubble_term.patch drops a term of encoder8's bubble majority, which encoder8_bench catches.
