# Input core layout

The input core is the one drawn cell of SLIF. `layout/input_core.py` draws it in KLayout from the kit's PCells (npn13G2, rppd, cmim, ptap1 and via stacks), and `make layout` writes `build/gds/input_core.gds`. The cell measures 639.5 um by 574.2 um (0.367 mm2), and `make layout_png` draws the picture below.

![input core layout](layout.png)

## Floorplan

The 17-tap ladder runs down the middle, REFT at the top and LT16 at the bottom, with the ladder sink (20 Nx=2 units and their emitter resistors) below it. The even gain stages G0, G2 to G14 are stacked from top to bottom on the left and the odd stages G1 to G15 on the right, as mirror images of one stage cell. Each of the taps REFT to LT15 feeds one even and one odd stage, through a channel on each side of the ladder.

| region | contents |
| --- | --- |
| ladder column | 16 segments at a 32 um pitch, each four parallel rppd strips 28 um wide and 5.1 um long between five contact bars, the ten small tap capacitors on alternate sides (odd taps left, even taps right) |
| over the stage arrays | the six large tap capacitors (LT6 to LT8 and LT14 to LT16) on Metal5 and TopMetal1 |
| channels | one M4 track a tap on each side, M3 from the ladder, M5 into the stage |
| stage, inner side | risers for VINP, VINN and the two taps |
| stage array | 8 rows of 24 units with one dummy at each end |
| stage, outer side | collector and emitter risers, degeneration, tails, cascodes, loads and common-mode resistor, and the two keep-alive resistors between the VSS riser and the units |
| top edge | VINP and VINN buses joining both halves |
| below the ladder | ladder sink, one row of 20 Nx=2 npn units with a dummy at each end, their resistors and a substrate strip |
| bottom edge | VSS, VBL, VCAS and AVDD buses joining both halves |

## Tap decoupling

Every tap carries a MIM capacitor to VSS, 60.1 pF in all at 1.5 fF/um2, placed where the taps move most under a fast input (see Dynamic ladder tap error: three attempts, attempt L2). The ten taps with 0.3 or 0.4 pF have their squares in the ladder column, level with the tap, and the bottom plates reach the VSS line at x = 55.5 um on Metal5. The column holds squares of up to about 36 um, so the six large capacitors lie over the stage arrays, from 94 um out on each side. The stages are wired on Metal1 to Metal4 alone, so the bottom plates on Metal5 shield the units below, and the core keeps its size. Each large capacitor is strapped to its tap on TopMetal1 across the channel at the tap's own level, and each row of its bottom plates is tied on Metal5 to the VSS riser of the stage below.

| tap | capacitance | drawn as | side |
| --- | --- | --- | --- |
| LT6 | 36.0 pF | five squares of 69.3 um, two columns, both plates joined across the 3 um gaps | left |
| LT7 | 2.4 pF | one square of 40.0 um | right |
| LT8 | 4.0 pF | one square of 51.6 um, set 8 um lower than centred to clear LT7 | right |
| LT14 | 3.5 pF | one square of 48.3 um | right |
| LT15 | 6.9 pF | one square of 67.8 um | left |
| LT16 | 4.2 pF | one square of 52.9 um | right |

The kit allows at most 5,625 um2 for a MIM device (rule MIM.g), so LT6's 36 pF is five squares in parallel, as five instances in the schematic too (xdec6_0 to xdec6_4). The plates over the arrays add 24 fF to VINP in the extraction (781 fF against 757 fF) and about 60 fF to LT6 (232 fF).

## Matching

Every row holds 24 units of one transistor position, and the rows of a stage run A1 A2 B1 B2 B2 B1 A2 A1 from bottom to top (A1 on VINP, A2 on tap t(15 - k), B1 on VINN, B2 on tap t(k)). The centroid of each position is then the centre of the stage in both directions, and the two halves of each pair sit in adjacent rows. The dummies at both ends of a row see the same neighbours as the outer active units. Their collector, base and emitter are tied to the substrate strip above the row, so LVS drops them as shorted devices.

Each ladder segment of 12.5 ohm is four parallel rppd strips, 28 um wide and 5.1 um long, 112 um of width in all, so that the two contacts (35 ohm um each) carry 5 % of its resistance where the earlier 20 um by 0.69 um segment put 28 % in them; the contacts' -950 ppm/K and their value without a process corner moved the span by -6.1 to +6.4 % over the corners and the temperature ends (doc/notes/span-temperature.md). The strips are turned, so that their current runs across the column, and they stand side by side between the two taps, 28 um of each 32 um tap pitch. Five Metal1 contact bars run along them: the outer bars and the middle one join the upper tap, and the two others the lower tap, so the bars alternate and no link crosses another. Each bar is strapped on Metal2 and Metal3 along its 28 um, through a column of vias in the gap beside the heads or outside the outer heads, and every strip has the same bars on both sides. The tap lines carry only base currents.

## Ladder sink

The ladder's span is the sink current times the ladder resistance, so the sink's mismatch moves the LSB and the overrange thresholds together. The kit draws one Vbe offset for every npn instance whatever its Nx, so the sink is made of 20 separate units (xqsink0 to xqsink19) in place of two Nx=10 devices. Each unit is Nx=2 and runs 100 uA, twice the current density of the VBH reference units, over its own rppd of 3.70k (2 um by 28.25 um), which carries the line's 0.37 V. The units were Nx=1 at four times the reference's density until the span was cured; the Vbe that the reference gives up against them, VT ln 4, grew with temperature, and VT ln 2 now partly offsets the gain stages' own law at the edge transitions (doc/notes/span-temperature.md). Collectors are on LT16 and bases on VBH.

The units sit in one row centred under the ladder, at an 8.55 um pitch, with a dummy at each end. The dummies are tied to the substrate strip below the row, as in the stages, so LVS drops them. Each resistor lies straight below its unit, its emitter comes down on Metal2 to the resistor's top contact, and its foot lands on the VSS bus. Every emitter riser carries a label (esink0 to esink19). The branches are alike, so without the labels the extraction would name those nets after Magic's own, and the converter benches, which take every npn's VCE by the schematic's net names, would meet an unknown vector (doc/notes/sink-emitter-labels.md).

The first Nx=1 units' resistor length was trimmed in a scratch deck (not kept in the project) that holds VBH where the two Nx=10 sinks draw 2.000 mA, with LT16 at 1.24 V. The first length, 26.66 um from the sheet resistance, gave 0.28 % more current at tt, and 26.74 um gave the same current as before; the tables below are of those units. The Nx=2 units' 28.25 um was set on the span deck of doc/notes/span-temperature.md to carry the same 100 uA at tt.

| corner | VBH | two Nx=10 | 20 Nx=1, l = 26.66 um | 20 Nx=1, l = 26.74 um |
| --- | --- | --- | --- | --- |
| tt | 1.1396 V | 2.000 mA | +0.28 % | +0.00 % |
| slow | 1.2236 V | 2.000 mA | +0.13 % | -0.15 % |
| fast | 1.0419 V | 2.000 mA | +0.40 % | +0.13 % |

In input_core_dc, whose bias cell sets VBH from IREF, the span moved by less than 0.25 % at every corner, schematic or extracted (span_error_pct below, with the bias cell of commit 1cf6278 for both drawings).

| span_error_pct (input_core_dc) | tt | slow | fast |
| --- | --- | --- | --- |
| two Nx=10, schematic | -0.47 | -0.01 | -1.44 |
| 20 Nx=1, schematic | -0.39 | -0.10 | -1.23 |
| two Nx=10, extracted | -0.10 | +0.31 | -1.03 |
| 20 Nx=1, extracted | -0.10 | +0.16 | -0.90 |

By hand estimate, 2.6 mV of Vbe sigma an instance moves each unit's current by 0.7 %, so the sink's share of the span's sigma falls from about 0.5 % to 0.16 %, and its resistors' share from about 0.3 % to under 0.1 %. No mismatch sample has been run on this drawing, so the effect on the OVR thresholds is not yet shown.

## Verification

Each stage cell holds two keep-alive resistors, rhigh 0.5 um by 36 um (108k), one from each collector node to VSS, so that no cascode stops while both units on its node are off (doc/notes/vce-hard-overloads.md). They stand upright in the free column between the VSS riser and the first unit, 1.5 um apart, each foot on row 0's substrate strip and each head on Metal2 to its collector riser, so the cell keeps its size. `signoff run signoff/input_core.toml --only drc,lvs` on this drawing found no DRC violation (97 s) and matched the circuits uniquely, 432 devices a side once parallel units are merged (569 s); the rest of the configuration runs in CI.

`signoff run signoff/input_core.toml` runs the kit's DRC deck, LVS and capacitance extraction. It then runs `benches/input_core_dc.spice` on the extracted netlist at the three corners. The bench biases the core from the bias cell, loads it with its four folders, drives the inputs through 50 ohm each and sweeps the differential input over +/-420 mV in 2 mV steps. It prints the largest distance of a stage's zero crossing from the line through the G0 and G15 crossings (crossing_error_lsb), the largest distance from the ideal (k - 7.5) x 50 mV (crossing_error_ideal_mv) and the ladder span error.

The checks below are from `signoff run signoff/input_core.toml -j 1` (extracted) on the drawing with the 60.1 pF of tap decoupling and the 13.1 um common-mode resistors, with the bias cell that returns VCAS into REFT, on a machine shared with other runs, so the times are long. The whole CI run of commit 442aef0 gave the same verdicts (no DRC violation, 3,356 devices and 56 ports matched, the fault caught), and the figures of input_core_dc are from that run, whose bias cell also has the VBH reference resistors 0.17 % shorter (doc/notes/overrange-beyond-full-scale.md). The schematic was not run on this drawing.

| check | result |
| --- | --- |
| DRC | no violation, 78 s |
| LVS | 3,356 devices and 56 ports match, 323 s (the 258 dummies dropped) |
| extraction | 10,810 fF of wiring, no resistance, 322 s |
| planted layout fault | caught by LVS, 278 s |

| figure (input_core_dc, extracted, CI run of commit 442aef0) | tt | slow | fast |
| --- | --- | --- | --- |
| crossing_error_lsb | 0.0034 | 0.0043 | 0.0023 |
| crossing_error_ideal_mv | 1.02 | 0.07 | 4.02 |
| span_error_pct | -0.27 | -0.01 | -1.07 |

The limit on crossing_error_lsb is 0.15 LSB, a quarter of the 0.6 LSB INL budget, because the interpolation error of the folding shape, the comparator offsets and the stage mismatch take the rest. The span error is a gain error, which the endpoint INL does not count.

The extracted netlist keeps no selft=0, so self-heating is on in all 3,156 npn. The operating point then needs gmin stepping at tt and fast (true gmin stepping after the dynamic one fails) and converges at every corner. Each extracted run takes about 60 to 70 s against about 30 s for the schematic. Mismatch is not simulated in this configuration.

The extraction puts more wiring on the input and cascode-emitter nodes than the estimated wire loads that the schematic carried before the cell was drawn. Those estimates have left the schematic, and signoff/slif.toml gives input_core its layout key, so every converter bench now simulates the extracted core; the front-end bandwidth fell from 0.49 to 0.47 GHz at tt (README).

| net | estimated load in the schematic | extracted wiring | of which to VSS |
| --- | --- | --- | --- |
| VINP | 150 fF | 781 fF | 422 fF |
| sp0, sn0 (cascode emitters) | 20 fF | 95 to 98 fF | 47 to 49 fF |
| G0P, G0N (stage outputs, inside the cell) | 15 fF | 4 to 5 fF | |
| LT8 | 20 fF | 172 fF | 107 fF |

## Simulated netlists

The converter benches simulate the drawn core, not its schematic, in one of two netlists that `make build` writes from the same GDS.

| cell in signoff/slif.toml | netlist | benches |
| --- | --- | --- |
| input_core | `build/extracted/input_core_merged.spice`: `signoff extract` of the core, with every group of devices that share all four nets and every parameter written as one instance with m = its count (`tools/merge_units.py`) | every bench that draws no mismatch: the converter, bias, power-up and stopped-clock benches and the front-end block benches |
| input_core_units | signoff's own extraction of the same drawing under that name (`build/gds/input_core_units.gds`) | frontend_dc and gain_offset, whose mismatch samples need every unit as an instance of its own |

The kit draws one mismatch value for each instance, and copies made with m share it, so the merged netlist must never run a mismatch sample. Without mismatch, units that share every net are one device, and the merge keeps every parasitic capacitor and every device that differs from its neighbours in a net or a parameter, so a miswired unit stays on a line of its own. The 3,072 stage units become 64 instances of 48 units. The extraction writes the 260 emitters of the shorted dummies (256 in the stages and two Nx=2 dummies in the sink row) as 26 shorted Nx=10 devices, which become one instance. The 20 sink units keep an instance each, because every one has its own emitter net. Each segment's four strips become two instances of two, because alternate strips have their terminals the other way round. LT6's five capacitors become one instance, and the whole cell's 3,462 subcircuit devices 393 instances (make merged on the redrawn core). signoff matches the merged netlist against the schematic before it simulates it.

## Planted fault

`tests/faults/layout_row_order.patch` types the last row of every stage as B1 instead of A1, so each stage's VINP position has 24 units and its VINN position 72. The [[fault]] entry in signoff/input_core.toml rebuilds the GDS with `make layout`, and LVS refuses it (emitters=24 and 72 against 48).
