# VCE under hard overloads

converter_overload enters twice full scale gently: from a full-scale peak, with the amplitude raised over one cycle. The datasheet allows twice full scale at any frequency to Nyquist, so two benches now drive the harshest forms of it, each from twice full scale held at DC, where the operating point leaves every node at the level it rests at:

- converter_square: from -0.8 V at DC, two periods of a 1.6 V pp square wave at 26.5625 MHz with 100 ps edges. vce_step_rise_v is the first half period (the rising step from the DC overload), vce_square_v the rest, whose edges each follow a held overload of half a period.
- converter_step: from +0.8 V at DC, a falling step with a 100 ps edge, held at -0.8 V for half a period of 26.5625 MHz (vce_step_fall_v); three cycles of twice full scale at 98.4375 MHz from that negative peak (vce_double_nyquist_v); a 100 ps edge to -0.6 V, held as long, and three cycles of 1.5 times full scale at 98.4375 MHz from that negative peak (vce_middle_nyquist_v).

Each prints its highest npn VCE with the device, and the post script judges D and OVR from the first valid word after reset, as converter_overload's does. Each figure is a row at 1.5 V at every corner and at the other end of the temperature range (tt at -20 and 85 C, slow at 85 C, fast at -20 C).

## Before the fix

Copies of the run folders of the CI run of commit 0c8c538 (extracted core of commit d3c6d78's cells, the other cells as schematics), with the two decks as generated here before their operating-point aids (below), run by hand with one thread each:

| part | fast (2.7 V, 85 C) | fast, -20 C |
| --- | --- | --- |
| rising step from -0.8 V at DC | 1.580 V, folder pair-3 tail xfd.xqt3_1 | 1.475 V, the high coarse quad xcoarse.xqhi.xqb2_1 |
| square wave after it | 1.546 V, xfd.xqt3_1 | 1.424 V, xfd.xqt3_1 |
| falling step from +0.8 V at DC | 1.578 V, folder pair-0 tail xfa.xqt0_1 | 1.481 V, the low coarse quad xcoarse.xqlo.xqa2_1 |
| twice full scale near Nyquist from the held negative peak | 1.481 V, xfd.xqt3_1 | 1.364 V, a fine comparator's preamp xcmp9.xqp1_1 |
| 1.5 times full scale near Nyquist from the held negative peak | 1.462 V, xfc.xqt3_1 | 1.358 V, xcmp1.xqp2_1 |

The steps break the specification's 1.5 V by up to 80 mV, on the folder tails.

## Cause

In each quad one collector node carries the VINP unit of pair a and the tap unit of pair b. Beyond the stage's crossing both are off, that node's cascode carries nothing, and the node floats up toward VCAS (doc/notes/vce-beyond-full-scale.md). At the next crossing the input unit first discharges it before current reaches the cascode and the load, so the load current dips, the stage's common mode rises, and the folder pairs' emitters follow the higher stage output up, which takes the folder tails over 1.5 V. A 100 ps step from a DC overload crosses every stage at once, with every such node fully floated, so it is the harshest case.

## The fix

Each of the 16 gain stages has a keep-alive resistor from each collector node to VSS: rhigh, 0.5 um by 36 um (108k), about 14 uA at 2.7 V. The cascode then never stops and the node stays a Vbe under VCAS. Both sides carry the same current, so the outputs move down together, by about 25 mV in the load and 25 mV more in the common-mode resistor, which is left at its length, because the 50 mV is what the folder tails need. The resistors sit in the free column between the stage cell's VSS riser and its units (layout/input_core.py), so the core keeps its size. The overrange quads' bleeders are 30 uA a side (rhigh 1 um by 40 um) in place of 15.

Each cause was separated by a run, at fast on the same copies, with the decks' operating-point aids (the 10 Gohm shunt and the collector nodes' starting levels), the stages' resistors as ideal edits of the copied netlist:

| cells at fast | rising step | square wave | falling step | twice full scale near Nyquist | 1.5 times full scale near Nyquist |
| --- | --- | --- | --- | --- | --- |
| commit d3c6d78's (above, without the aids) | 1.580 V, xfd.xqt3_1 | 1.546 V | 1.578 V, xfa.xqt0_1 | 1.481 V | 1.462 V |
| with the stages' keep-alive | 1.511 V, the high overrange comparator's preamp tail xcmphi.xqp3 | 1.512 V, xcmplo.xqp3 | 1.511 V, xcmplo.xqp3 | 1.437 V, the VBL follower xbias.xqf2 | 1.437 V, xbias.xqf2 |
| and the overrange quads' bleeders at 30 uA (landed) | 1.465 V, xcmphi.xqp3 | 1.466 V, xcmplo.xqp3 | 1.466 V, xcmplo.xqp3 | 1.437 V, xbias.xqf2 | 1.437 V, xbias.xqf2 |
| and 15 uA bleeders in the four inner coarse quads | 1.464 V | 1.466 V | 1.464 V | 1.436 V | 1.436 V |

With the keep-alive the folder tails fall to 1.462 V at most in the square wave, and the highest devices are the overrange comparators' preamp tails, one Vbe under the overrange quads' outputs. Those quads already had 15 uA bleeders; at 30 uA the tails read 1.466 V. Bleeders in the four inner coarse quads as well moved no figure by more than 1.3 mV at fast, and the square wave at fast and -20 C read 1.390 V without them against 1.391 V with them, so they were not kept. In the same copies a four-unit preamp tail (Nx=4, its rppd 26.65 to 29.42 um for the same 50 uA) in place of the larger bleeders gave 1.463 and 1.464 V on the square wave; it changes every comparator, so the bleeders were kept.

## Operating point

With the keep-alive, converter_step's operating point at fast (+0.8 V at DC) failed by every stepping method, ngspice naming the VBH reference's diode xbias.xqr1d, where the same deck without the resistors converged by true gmin stepping. Short copies of the deck (0.2 ns of transient) converged with the stages' collector nodes started a Vbe under VCAS (.nodeset), or with a 10 Gohm shunt on every node (rshunt = 1e10), and failed with 50 gmin steps or 50 source steps. converter_square at tt then failed with the starting levels alone, as did itl2 = 500 with them, and converged with the shunt, with or without the levels. The shunt draws at most 0.3 nA a node against the keep-alive's 14 uA, so it no longer holds down a floating node, which is why the sine benches had left it out.

The first `signoff run signoff/slif.toml` on these cells, with the shunt in every converter deck, then lost two runs that had converged before: converter_sine at fast stopped with 'timestep too small' at 412.7 ns (xbias.xqr1d), and converter_overload's operating point at fast and -20 C failed by every stepping method. Copies of converter_sine's folder at fast without the shunt and with 1 Tohm ran to their end (1.3928 V both, 21.6 minutes each), and short copies of converter_overload's deck at fast and -20 C converged without the shunt, with or without the starting levels, and failed with the shunt alone. On the drawing with LT9 to LT13's larger capacitors (below), short copies of every converter deck's runs and clock_stopped's converged at every point with these choices, except converter_overload at tt without the shunt; with 1 Tohm (rshunt = 1e12) converter_overload converged at all seven points, and so did 100 Gohm at tt and at fast and -20 C. converter_sine's whole run at fast without the shunt on that drawing reached its end, at 1.3928 V and 5.706 bits. So converter_square, converter_step and converter_ramp hold the 10 Gohm shunt, converter_overload 1 Tohm, converter_sine none, and every deck that starts the bias cell at its levels also starts the collector nodes. The operating point of the whole converter has little margin, and these choices are those under which every deck's runs converged at every point in the runs recorded here; each deck says why in its comment.

## Ladder taps

In the same `signoff run`, ladder_dynamic (a full-scale 97 MHz input on the extracted core) read 0.145, 0.141 and 0.151 LSB at tt, slow and fast, on LT11, LT10 and LT12, against 0.133 to 0.136 LSB on LT7 and LT8 before the keep-alive, so the fast corner missed the project's 0.15 LSB target. LT9 to LT13 had 0.3 and 0.4 pF each. Copies of its folders with ideal capacitors added on LT9 to LT13 gave 0.141, 0.137 and 0.146 LSB with 0.3 pF more, and 0.135, 0.133 and 0.140 LSB with 0.7 pF more, so those five taps now have 1.0 pF each (25.8 um squares in the ladder column), 63.5 pF in all. Which change moves those taps was separated afterwards in copies of a ladder_dynamic run folder at fast on the drawing with the 1.0 pF taps (`signoff sim signoff/slif.toml ladder_dynamic --corner fast` on commit 41e4954, each copy run by ngspice -b): as drawn, 0.1408 LSB on LT11; with the 32 keep-alive resistors taken out of the extracted netlist, 0.1255 LSB on LT8; with the overrange bleeders back at 15 uA (80 um of rhigh), 0.1398 LSB on LT11; with both, 0.1249 LSB on LT8. So the keep-alive resistors, not the larger bleeders, raise the error on the middle taps. How they do it (the current that each stage's off side now carries, whose base current the taps supply) was not separated by a run.

## Step control

The two decks integrate with trtol = 0.5, as converter_overload does. The same copies at fast with trtol = 0.25:

| deck at fast | trtol = 0.5 | trtol = 0.25 |
| --- | --- | --- |
| converter_square | 1.46386, 1.46550 V | 1.46412, 1.46584 V |
| converter_step | 1.46430, 1.43632, 1.43629 V | 1.46498, 1.43633, 1.43629 V |

Every figure moves by 0.7 mV or less, and the 7 and 12 words that the post scripts read are the same.

The other converter decks were checked the same way on the keep-alive cells, at fast, where each has its highest figure: copies of the run folders of `signoff sim signoff/slif.toml converter_sine converter_ramp converter_overload --corner fast` on commit 41e4954, with trtol halved (1 to 0.5 for converter_sine and converter_ramp, whose trtol is the 1 that ngspice sets with d_cosim; 0.5 to 0.25 for converter_overload), each run by ngspice -b on one thread.

| deck | figure | as the deck runs | step control tightened |
| --- | --- | --- | --- |
| converter_sine, fast | vce_max_v | 1.39277 V | 1.39277 V (-0.0005 mV) |
| converter_ramp, fast | vce_max_v | 1.38712 V | 1.38712 V (+0.0002 mV) |
| converter_overload, fast | vce_nyquist_v, vce_overrange_nyquist_v, vce_overrange_v | 1.40382, 1.43714, 1.43663 V | 1.40383, 1.43714, 1.43635 V (-0.28 mV at most) |
| converter_overload, fast at -20 C | the same | 1.36157, 1.35778, 1.35254 V | 1.36199, 1.35768, 1.35260 V (+0.43 mV at most) |

Every figure moves by 0.43 mV or less, and the 128 codes of converter_sine (ENOB 5.706 both), the 135 of converter_ramp (no missing code) and converter_overload's 8 OVR checks are the same in each pair.

## Inputs not tuned on

Four inputs of the same kinds, chosen before any of them was run and not used to size anything, on the keep-alive cells as drawn before LT9 to LT13's decoupling grew (below: the drawn core's merged extraction in copies of the same run folders, the overrange quads' bleeders at 30 uA), run once each by hand:

| input | point | highest VCE |
| --- | --- | --- |
| from +0.8 V at DC, a square wave of 1.6 V pp at 50 MHz with 50 ps edges, two periods | fast | 1.467 V in the first half period, 1.466 V after it, the low overrange comparator's preamp tail xcmplo.xqp3 |
| the same | fast, -20 C | 1.382 V, 1.386 V, xcmphi.xqp2_1 |
| twice full scale at 98.4375 MHz from its negative peak at DC (the operating point), three cycles, then the deck's edge to -0.6 V and 1.5 times full scale | fast | 1.437 V, the VBL follower xbias.xqf2; 1.421 V in the sine of 1.5 times full scale |
| from -0.8 V at DC, one step with a 100 ps edge to +0.6 V (1.5 times full scale), held 30 ns | fast | 1.472 V, the folder pair-3 tail xfd.xqt3_1, in the first 15 ns |

Every figure stays under 1.5 V. The step to 1.5 times full scale reads 6 mV more than the step to twice full scale, on a folder tail, and keeps 28 mV of margin where the aim was 30. The sine from the operating point's negative peak reads the same as the bench's sine from the held peak (1.437 V both), so the held half period stands for a DC overload there.

## Input common mode

converter_square at fast on the same cells (the same copies), with the input common mode 50 mV above and below REFT - 0.1875 V: 1.463 and 1.464 V with it up (the overrange comparators' preamp tails), and 1.480 V in both parts with it down, on the folder pair-3 tail xfd.xqt3_1. stage_headroom's deck at slow on the same cells (copies of that CI run's folders with the drawn core's new extraction; a DC sweep, on which the later decoupling has no bearing), with the common mode moved likewise:

| input common mode at 2.3 V | least gain-stage input VCE, -20 C | the same, 85 C | least cascode VCE, 85 C |
| --- | --- | --- | --- |
| 50 mV down | 0.476 V | 0.442 V | 0.229 V |
| nominal | 0.440 V | 0.406 V | 0.229 V |
| 10 mV up | 0.430 V | 0.399 V | 0.229 V |

Commit d3c6d78's cells gave 0.441 and 0.410 V at the nominal level and 0.432 and 0.402 V 10 mV up, so the keep-alive takes 1 to 4 mV off the input headroom, and 10 mV up now misses the project's 0.4 V target at 85 C by 1.5 mV. The cascodes lose 35 mV at 85 C (0.264 V in CI's run of commit 0c8c538), from the keep-alive's current in the loads and the common-mode resistor; they carry the whole tail there, at the end of the range. The datasheet's range is therefore 50 mV down to 5 mV up, where the input headroom interpolates to about 0.402 V at 85 C, and the lower end keeps 20 mV of VCE margin under the hardest input.

## CI

The whole `.ci/run` of commit 78a3e09 (clean clone) met every row of the two benches at every point, with D and OVR right: the highest figure is 1.466 V, the low overrange comparator's preamp tail xcmplo.xqp3 at 2.7 V and 85 C, in the square wave (1.4659 V) and after the falling step (1.4657 V). converter_overload kept 1.437 V at most, converter_sine 5.974, 5.821 and 5.706 bits at 50.50, 42.38 and 60.59 mW, stage_headroom 0.440 and 0.407 V of input headroom at 2.3 V, and ladder_dynamic 0.135, 0.133 and 0.141 LSB. The run failed on three operating points that had converged before the keep-alive: frontend_dc's mismatch sample 15 and gain_offset's sample 9 at tt, and the model bench's DC block simulation in the ring fault's copy (xbias.xqr1d named in each). Copies of the three runs converged with the collector nodes' starting levels (frontend_dc's sample 15 gave 0.320 LSB of DNL, 0.320 LSB of INL and no OVR error over its whole sweep; gain_offset's and the model's first points converged, and were not swept on), and the copies of gain_offset's sample 9 and of the model's DC deck without them failed again, as in CI. The other 22 frontend_dc runs of that CI run, rerun in copies with the same line, gave the same DNL, INL and OVR figures to the last digit. So frontend_dc, gain_offset and the model's DC deck now start those nodes too, as the converter decks do. On commit 3861866, `signoff sim signoff/slif.toml gain_offset` converged in all 30 samples, with an offset sigma of 0.777 mV against the 1.0 mV limit. The whole `.ci/run` of commit d2338d9, which holds that change, on a clean clone, ended green (exit 0): every operating point converged, the three above among them (frontend_dc's sample 15 at 0.3200 LSB of DNL and 0.3201 LSB of INL, gain_offset at 0.777 mV over 30 samples, the ring fault caught), and every other figure was that of the run of commit 78a3e09 (doc/notes/ci-history.md, CI on the keep-alive cells).
