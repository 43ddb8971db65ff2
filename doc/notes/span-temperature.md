# The ladder's span over temperature and process

The OVR thresholds and the full scale follow the ladder's span, the 20 ladder sinks' current times the 16 segments. At the three corners the span stays within about 1 % of 400 mV, but at tt it moves by +3.0 % at -20 C and -3.7 % at 85 C, so at tt and at either end of the temperature range OVR is wrong beyond full scale. No row sees it: frontend_dc runs each corner at its own temperature only, and the corners pair slow process with -20 C and fast process with 85 C, which cancel.

## What was run

| run | span or thresholds | ovr_errors |
| --- | --- | --- |
| frontend_dc at tt, 27 C, no mismatch (CI run of commit 862b197) | CLO -399.66 mV, CHI +399.67 mV, LSB 12.530 mV | 0 |
| the same deck at -20 C | -411.62 / +411.63 mV, LSB 12.798 mV | 2 |
| the same deck at 85 C | -385.01 / +385.01 mV, LSB 12.241 mV | 2 |
| frontend_dc at tt, no mismatch, commit 442aef0 (the landed circuit; doc/notes/edge-transitions-temperature.md) | -398.98 / +398.99 mV at 27 C, -410.95 / +410.96 mV at -20 C, -384.34 / +384.35 mV at 85 C | 0, 2 and 2 |
| clock_stopped's operating point at tt (CI run of commit b04d6f7), REFT less LT16 | 399.37 mV at 27 C, 411.42 mV at -20 C, 384.64 mV at 85 C | |
| scratch deck: the bias cell, the 20 sinks and the 16 segments, IREF from 1.2 V over the benches' rppd, no mismatch | tt: 410.2 / 398.1 / 383.4 mV at -20 / 27 / 85 C; slow process: 399.2 mV at -20 C, 387.8 mV at 27 C; fast process: 410.5 mV at 27 C, 394.8 mV at 85 C | |

## Cause

The span is (IREF R_ref / 4 - VT ln 4) x R_ladder / R_e, with R_ref the VBH reference units' resistors, R_e the sinks' emitter resistors and VT ln 4 the Vbe that the reference units give up at a quarter of a sink's current density. IREF R_ref is flat, because IREF follows 1/rsh. Three terms are not:

- VT ln 4, 36 mV of the 386 mV at 27 C, grows with absolute temperature: -2.0 % of sink current from 27 to 85 C.
- Each ladder segment is 0.69 um long and 20 um wide: of its 12.5 ohm about 3.5 ohm are its two contacts (the kit's 35 ohm um a contact), whose temperature coefficient is -950 ppm/K against the body's +170 ppm/K, and whose value has no process corner. The sinks' 3.5k are nearly all body. So R_ladder / R_e falls by 1.8 % from 27 to 85 C, and by 2.6 % at res_wcs (body +10 %) and rises by about 3 % at res_bcs.
- Together: -3.7 % at 85 C and +3.0 % at -20 C at tt; -2.6 % for slow process and +3.1 % for fast process at 27 C. At the slow corner (-20 C) and the fast corner (85 C) they cancel to within 1 %.

## Mismatch

The same scratch deck over 200 mismatch draws at tt gave a span sigma of 1.84 mV (0.46 %). Drawing it again with the mismatch of one group held off (mm_ok=0), which also moves the other groups' draws, puts about 1.5 mV of it in the bias cell (chiefly the four reference units' mean Vbe against the sinks', over the sinks' 0.35 V), 0.9 mV in the ladder's segments, 0.6 mV in the sinks' npn, 0.45 mV in the benches' IREF resistor and 0.4 mV in the sinks' resistors. More reference units would each run at a lower density and make VT ln N, and so the span's temperature law, steeper.

## What would fix it

Not done here, because each way changes more than the span:

- Ladder segments whose contacts carry a small share (longer and wider segments of the same resistance, in the drawn core), which removes both the process shift and the contacts' temperature law.
- A reference for the ladder sinks alone whose resistor carries the opposite laws: by first-order arithmetic about 28 % rsil and 9.5 % rhigh in R_ref would cancel both the process shift and the temperature law. On the shared VBH line it would move every other sink's current law as well (comparators, folder tails, coarse channel), so the ladder sinks would need their own line in the core.

Until then the datasheet states the full scale's temperature drift at typical process, and that OVR is judged at the three corners.

## Each law separated on the span alone

The two laws were separated on the scratch deck above (the bias cell, the 16 segments and the 20 sinks with their resistors as the ladder_offset bench draws them, IREF from 1.2 V over the bench's rppd, no gain stages and no mismatch), by an operating point at each corner's process, supply and temperature end. Each variant changes one thing, and the sinks' resistors were lengthened only to carry the same 100 uA at tt. The span is REFT less LT16.

| variant | tt, 27 C | tt, -20 C | tt, 85 C | slow, 2.3 V, -20 C | slow, 2.3 V, 85 C | fast, 2.7 V, 85 C | fast, 2.7 V, -20 C |
| --- | --- | --- | --- | --- | --- | --- | --- |
| as drawn: 20 x 0.69 um segments (28 % in contacts), sinks Nx=1 over 3.5k | 397.44 mV | 409.48 | 382.73 | 398.56 | 373.23 | 394.17 | 422.72 |
| segments 56 x 2.42 um (10 % in contacts) | 398.54 | 406.80 | 388.43 | 402.85 | 384.90 | 392.56 | 411.52 |
| segments 112 x 5.12 um (5 % in contacts) | 398.54 | 405.74 | 389.71 | 403.73 | 387.84 | 391.82 | 408.11 |
| sinks Nx=4 over 3.87k, at the reference units' current density | 399.78 | 405.51 | 392.58 | 394.96 | 383.00 | 404.09 | 418.27 |
| 56 um segments and Nx=4 sinks | 400.88 | 402.85 | 398.42 | 399.20 | 394.97 | 402.44 | 407.19 |
| 112 um segments and Nx=4 sinks | 400.89 | 401.81 | 399.74 | 400.08 | 397.99 | 401.68 | 403.81 |
| 112 um segments and Nx=2 sinks over 3.70k | 399.44 | 403.36 | 394.62 | 401.55 | 392.84 | 396.59 | 405.47 |

As drawn the span moves from -6.1 to +6.4 % of its value at tt and 27 C. The 112 um segments alone leave -2.7 to +2.4 %, the Nx=4 sinks alone -4.2 to +4.6 %, and both together -0.72 to +0.73 %. With the 56 um segments and Nx=4 sinks, runs that moved one kit corner at a time put what is left in the contacts' 10 %: -0.83 % at res_wcs and +1.01 % at res_bcs, against -0.06 and +0.04 % for the npn corners and nothing for the MOS corner or the supply.

The project's 1 % target judges frontend_dc's LSB, (T63 - T1) / 62, and not the span. The edge transitions 1 and 63 also move with VT through the gain stages' gain (doc/notes/edge-transitions-temperature.md), and frontend_dc's LSB lies 1.5 to 1.7 % above this deck's span at 85 C and 0.1 to 0.2 % below it at -20 C (both relative to 400 mV, frontend_dc from the rows of the operating range on commit eeb6465 and the corners of the CI run of commit c80c041). Adding those differences to the rows above, the 112 um segments with Nx=4 sinks would put the LSB between -0.1 and +1.9 %, and with Nx=2 sinks, which keep half of the VT ln 4 law against the edges' law, between -0.1 and +1.3 %, each before the sinks are trimmed to centre it. That sum is an estimate, so the second variant was then run in frontend_dc itself.

## The Nx=2 variant in frontend_dc, on the schematic core

`signoff sim signoff/slif.toml frontend_dc --schematic --samples 0` ran every point of frontend_dc's rows in two scratch copies of the tree of commit 8667e14: one as it stands, and one whose unit-by-unit core (build/spice/input_core_units.spice) has the 112 x 5.12 um segments and Nx=2 sinks over 3.70k (rppd w=2u l=28.25u), nothing else changed. Both simulate the input core's schematic, not its extraction, with no mismatch, and they shared the machine with `make mismatch_long`.

| point | LSB error, as drawn | LSB error, variant | peak INL, as drawn / variant | D or OVR wrong beyond full scale, as drawn / variant |
| --- | --- | --- | --- | --- |
| tt, 27 C | -0.426 % | +0.051 % | 0.165 / 0.159 LSB | 0 / 0 |
| tt, -20 C | +1.905 % | +0.395 % | 0.357 / 0.357 LSB | 2 / 0 |
| tt, 85 C | -2.982 % | -0.145 % | 0.421 / 0.382 LSB | 2 / 0 |
| slow, 2.3 V, -20 C | -0.768 % | -0.039 % | 0.357 / 0.364 LSB | 0 / 0 |
| slow, 2.3 V, 85 C | -5.200 % | -0.542 % | 0.460 / 0.386 LSB | 2 / 0 |
| fast, 2.7 V, 85 C | -0.228 % | +0.345 % | 0.396 / 0.387 LSB | 0 / 0 |
| fast, 2.7 V, -20 C | +5.260 % | +0.953 % | 0.318 / 0.325 LSB | 2 / 0 |

On the schematic the variant holds the LSB within -0.54 and +0.95 % of 12.5 mV at every corner and temperature end, and D and OVR are right at all eight points beyond full scale at every one of them; the OVR thresholds lie between 393.5 and 405.7 mV, against 373.8 to 422.9 mV as drawn. The peak DNL moves by at most 0.07 LSB, and down at slow and 85 C. As drawn, the schematic's LSB lies 0.22 to 0.31 % below the extraction's at these points. What has not been run: the variant in the drawn and extracted core, the mismatch sets (whose span sigma the Nx=2 sinks change), the converter benches, and the centring of the LSB by the sinks' length, which the fast -20 C point would need if the extraction reads higher.

Both cures change the drawn core. Segments of 112 um do not fit the ladder's 20 um column; as four parallel strips 28 um wide and 5.1 um long they would sit between two taps 32 um apart. Nx=4 sinks widen the sink row. Neither has been drawn.

## The redraw

Both laws are now cured in the drawn core (layout/input_core.py, doc/layout.md):

- Each segment is four parallel rppd strips, 28 um wide, 112 um of width in all, so its contacts carry 5 % of its 12.5 ohm. The strips are turned so that their current runs across the column, side by side between the two taps, and five contact bars strapped on Metal1 to Metal3 alternate between the upper and the lower tap.
- The 20 sinks are Nx=2 units over 3.70k (rppd 2 um by 28.25 um), at twice the reference units' density in place of four times.
- Nothing else moved: the VBH line, its reference units and every other sink on it are as they were.

DRC and LVS pass (`signoff run signoff/input_core.toml --only drc,lvs`).

### The first length

With the segments at 5.115 um, the length that gives 12.50 ohm from the kit's 260 ohm a square and 35 ohm um a contact, frontend_dc ran on the extracted core with no mismatch (`signoff sim signoff/slif.toml frontend_dc --corner tt`, then `--corner slow` and `--corner fast`, each with `--samples 0`, on a scratch commit of this drawing). Beside it ran copies of the fast mismatch set (doc/notes/mismatch-fast-draws.md).

| point | LSB error, as drawn before | LSB error, redrawn | peak DNL, before / redrawn | peak INL, before / redrawn | D or OVR wrong beyond full scale, before / redrawn |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | -0.164 % | +0.146 % | 0.141 / 0.139 LSB | 0.159 / 0.158 LSB | 0 / 0 |
| tt, -20 C | +2.194 % | +0.486 % | 0.218 / 0.213 | 0.363 / 0.359 | 2 / 0 |
| tt, 85 C | -2.734 % | -0.057 % | 0.261 / 0.230 | 0.410 / 0.377 | 2 / 0 |
| slow, 2.3 V, -20 C | -0.510 % | +0.051 % | 0.218 / 0.218 | 0.363 / 0.366 | 0 / 0 |
| slow, 2.3 V, 85 C | -4.981 % | -0.466 % | 0.295 / 0.232 | 0.449 / 0.383 | 2 / 0 |
| fast, 2.7 V, 85 C | +0.062 % | +0.448 % | 0.242 / 0.238 | 0.385 / 0.383 | 0 / 0 |
| fast, 2.7 V, -20 C | +5.571 % | +1.058 % | 0.200 / 0.200 | 0.320 / 0.334 | 2 / 0 |

"Before" is the CI run of commit 8667e14 on the same benches. The span's spread over the seven points falls from 10.6 % to 1.52 %, and OVR is right at every point. At all seven points the extraction reads 0.08 to 0.11 % above the schematic study of the same sizes above. The strips of 28 um by 5.115 um give 49.98 ohm each in the kit's model at tt and 27 C (an operating point of one strip), so the segment is 12.49 ohm, 0.23 % above the 12.46 ohm of the 20 um by 0.69 um segment, and fast and -20 C missed the 1 % target by 0.06 %.

### The length centred

The range's middle lay at +0.296 %, so the segments were shortened to 5.1 um, 0.28 % less resistance, which puts the expected range at -0.74 to +0.78 %, if the LSB scales with the segments' resistance.

On the drawing with 5.1 um segments, DRC and LVS pass again, and frontend_dc ran at the two ends of the range on the extracted core with no mismatch (`signoff sim signoff/slif.toml frontend_dc --corner slow --at temp=85 --samples 0`, and `--corner fast --at temp=-20`):

| point | LSB | LSB error | peak DNL | peak INL | D or OVR wrong beyond full scale |
| --- | --- | --- | --- | --- | --- |
| slow, 2.3 V, 85 C | 12.4083 mV | -0.734 % | 0.235 LSB | 0.385 LSB | 0 |
| fast, 2.7 V, -20 C | 12.5996 mV | +0.797 % | 0.199 LSB | 0.322 LSB | 0 |

Both ends moved by the 0.28 % of the segments' resistance to within 0.02 %, so the LSB scales with it as expected. The whole CI run of commit d8fa2b7, this drawing, gives all seven points (frontend_dc, extracted core, no mismatch):

| point | LSB | LSB error | peak DNL | peak INL | OVR thresholds | D or OVR wrong beyond full scale |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C | 12.4837 mV | -0.130 % | 0.141 LSB | 0.158 LSB | -399.11 / +399.12 mV | 0 |
| tt, -20 C | 12.5284 mV | +0.227 % | 0.213 | 0.356 | -402.97 / +402.98 | 0 |
| tt, 85 C | 12.4599 mV | -0.321 % | 0.233 | 0.381 | -394.39 / +394.40 | 0 |
| slow, 2.3 V, -20 C | 12.4711 mV | -0.231 % | 0.217 | 0.368 | -401.23 / +401.23 | 0 |
| slow, 2.3 V, 85 C | 12.4083 mV | -0.734 % | 0.235 | 0.385 | -392.72 / +392.73 | 0 |
| fast, 2.7 V, 85 C | 12.5228 mV | +0.182 % | 0.241 | 0.385 | -396.26 / +396.27 | 0 |
| fast, 2.7 V, -20 C | 12.5996 mV | +0.797 % | 0.199 | 0.322 | -405.01 / +405.03 | 0 |

The full scale lies between 0.794 and 0.806 V pp over the whole range, against 0.760 to 0.845 V pp before, and at typical process it falls by 0.55 % from -20 to 85 C, against 4.9 %. Over CI's 20 samples at tt, which the new strips and sinks draw anew, the LSB's sigma is 0.62 % (12.389 to 12.673 mV), the peak DNL at most 0.468 LSB (sample 2), the peak INL at most 0.492 LSB (sample 4), and D and OVR are right in every sample; ladder_offset's middle-tap sigma fell from 0.168 to 0.040 mV, and gain_offset's sigma reads 0.734 mV against 0.777.

The new strips and sinks move the fixed-seed draws (doc/notes/mismatch-fast-draws.md). On the redrawn core (commit d8fa2b7, extracted core) the set at fast (the command of `make mismatch_fast` at the corner's own 85 C, so each sample runs once) gives a peak DNL of 0.419 LSB on average and 0.537 LSB at worst, with 2 samples over 0.5 LSB, and a peak INL of 0.556 LSB on average and 0.765 LSB at worst, with 5 over 0.6 LSB, and D and OVR right in every sample; at slow silicon, 2.3 V and 85 C (`make mismatch_slow_hot`) the peak DNL is 0.449 LSB on average and 0.581 LSB at worst, with 5 over 0.5 LSB, the peak INL 0.574 LSB on average and 0.794 LSB at worst, with 7 over 0.6 LSB, and D or OVR is wrong at -390 mV in 2 samples, where the span with mismatch is 1.2 and 1.6 % short; at slow, 2.3 V and -20 C the same command gives a peak DNL of 0.387 LSB on average and 0.490 LSB at worst (sample 2), a peak INL of 0.476 LSB on average and 0.593 LSB at worst (sample 10), and D and OVR right in every sample, so every row of that set is met (22.7 minutes on eight jobs). make mismatch_long has not run on the redrawn core, and no converter bench outside CI has.
