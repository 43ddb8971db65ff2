# VCE beyond full scale and near Nyquist

The steps from a DC overload, the square wave and the sines from their negative peak that converter_square and converter_step drive took the folder tails to 1.58 V on these cells; the keep-alive resistors that fix them are in doc/notes/vce-hard-overloads.md.

CI's transients drove only a 26.6 MHz full-scale sine and a ramp inside the range. The same converter deck at fast (ff, 2.7 V, 85 C, extracted core) with a full-scale sine at 98.44 MHz reached 1.504 V on the folders' pair-3 tails, and with inputs of 1.5 and 2 times full scale 1.616 V on the top overrange quad (xcoarse.xqtop) and 1.586 V on G15, over the specification's 1.5 V.

converter_overload now drives these inputs in one short transient: four cycles of a full-scale sine at 98.4375 MHz from the operating point at its negative peak, the same frequency raised to twice full scale over one cycle and held for three, and one cycle of twice full scale at 26.5625 MHz. It prints the highest VCE of each part with its device. Its first run, at fast and at 2.7 V and -20 C on commit f222863's cells, gave:

| part of the input | fast (2.7 V, 85 C) | 2.7 V, -20 C |
| --- | --- | --- |
| full scale near Nyquist | 1.504 V, xfc.xqt3 (folder tail) | 1.534 V, xcoarse.xqtop.xqb2 (LT16 input) |
| twice full scale near Nyquist | 1.509 V, xcmphi.xqp3 (preamp tail) | 1.375 V |
| twice full scale at 26.5625 MHz | 1.473 V, xcmplo.xqp3 | 1.401 V |

`signoff sim signoff/slif.toml converter_overload` on the same cells at every corner and temperature end gave the same figures at fast and 1.369, 1.237 and 1.231 V at tt (1.392 V at tt and -20 C, 1.153 V at slow and 85 C), and at slow (2.3 V, -20 C) the deck's transient operating point failed after every stepping method, so slow has no figure. The same deck with rshunt=1e10 converged at slow in a copy of that run folder, operating point only. D and OVR were right wherever judged. These were the figures of signoff/pending until attempt 3 (below) was landed; attempts 1 and 2 were not.

## Cause

In each quad one collector node carries the VINP unit of pair a and the tap unit of pair b. Below the stage's own crossing both are off, so that node's cascode carries nothing and the node floats up toward VCAS while the off units' emitters sit one Vbe under their bases. Waveforms saved from copies of the run folders show three effects of it.

- After the operating point every stage's node has floated fully. At the first fast edge the tap unit's emitter falls to LT15 - Vbe (LT16 in the overrange quad) before the unit turns on and discharges its collector, which gives the 1.53 V peaks at -20 C in the first 15 ns. Later cycles leave the nodes less time to float, so they reach 1.26 to 1.37 V.
- When a stage crosses, its input unit first discharges the floated node (about 0.4 V, on an estimated 0.5 pF) before current reaches the cascode and the load. The load current dips, so the stage's common-mode node gt rises by up to 0.14 V (2.467 to 2.607 V on G14 near Nyquist at fast) and the stage output that carries no current rises with it. The folder pair's emitter follows the higher base, which takes the folder tails to 1.50 V at 2.7 V and 85 C.
- The overrange quads do the same to their own outputs (0.09 V), and the overrange comparators' preamp tails, one Vbe under those outputs, reach 1.51 V.

VCAS moves all the floated nodes, because it is 0.804 of AVDD - REFT above REFT (2.49 V at 2.7 V). Lowering it removed the first effect and left the second and third unchanged (the separation runs below). The folder tails and the preamp tails are AVDD-hung nodes one Vbe down to a VBH sink, so they need their own fixes.

## Attempt 3: the limiter's shift through an NMOS mirror (landed)

Attempt 3 is attempt 2 with the one device that broke its CI run replaced. The limiter's 1.0 V shift under AVDD is now 9.75k (rppd w=1u l=37.5u) over an NMOS mirror sink, xmns, whose diode xmnd takes 100 uA from a third output of the VBL reference's PMOS mirror (xpm2 on pg), so the limiter holds no npn. While VBH is low, pg follows AVDD, the mirror carries nothing and csa sits at AVDD, so the pair takes VCAS down and no device carries the supply. The Nx=4 folder tails and the overrange bleeders are attempt 2's. Landed in commit d3c6d78 with three bench changes:

- converter_sine, converter_ramp, converter_overload and clock_stopped start the operating point with the bias cell at its levels (a .nodeset of IREF, cr1, VBH, VBL, VCAS and the limiter's nodes, the bias cell's own operating point at tt and 2.5 V). converter_overload's operating point at tt failed by every stepping method without it, ngspice naming xbias.xqr1d, and converged with it.
- converter_overload runs with trtol = 0.5 (Step control of attempt 2, below).
- converter_ramp keeps attempt 2's 10 Gohm shunt: an operating-point-only copy of its deck at fast without the shunt failed with the bias levels too (xbias.xqr1d), while tt and slow converged without it.

A DC sweep of AVDD on the bias cell alone (the cascodes' base current as an 8 uA load, every corner and both temperature ends) gives:

| point | VCAS under the divider at 2.3 V | VCAS at 2.5 V | VCAS at 2.7 V | shift at 2.3 and 2.7 V |
| --- | --- | --- | --- | --- |
| tt, 27 C | 0 mV | 2.298 V | 2.355 V | 1.000, 1.024 V |
| slow, -20 C | 1 mV | 2.309 V | 2.369 V | 1.012, 1.038 V |
| slow, 85 C | 2 mV | 2.285 V | 2.346 V | 0.979, 1.001 V |
| fast, 85 C | 1 mV | 2.282 V | 2.339 V | 0.984, 1.006 V |
| fast, -20 C | 0 mV (1 mV over) | 2.307 V | 2.363 V | 1.018, 1.044 V |

The shift grows by 22 to 26 mV from 2.3 to 2.7 V, which the mirrors' output conductance would explain (no run separates it), so VCAS at 2.7 V is 4 to 14 mV higher than with attempt 2's npn shift (2.325 to 2.355 V). 38.5 um (10k) kept VCAS 2.354 to 2.386 V at 2.7 V and was shortened to 37.5 um, which still takes at most 2 mV off at 2.3 V, as the npn shift did.

### Hand runs on attempt 3's cells

Copies of the run folders of the CI run of commit bb37225 (extracted core, the other cells as schematics) with attempt 3's bias cell in place of attempt 2's and the decks of commit d3c6d78, run by hand with one thread each:

| deck | tt | slow | fast |
| --- | --- | --- | --- |
| bias_loop, least phase margin (the deck is the same in bb37225 and d3c6d78) | 77.9 deg | 80.3 deg | 75.5 deg |
| powerup, highest VCE (bb37225's deck, whose one measure line for attempt 2's npn sink found no node) | 1.364 V | 1.460 V | 1.397 V |
| stage_headroom, least gain-stage input VCE at 2.3 V | | 0.441 V (-20 C), 0.410 V (85 C) | |
| converter_sine, operating point only | converges | converges | converges |
| converter_ramp, operating point only | converges (without the shunt too) | converges (without the shunt too) | converges with the shunt only |
| clock_stopped, operating point only, -20 and 85 C | converges at all three | converges at both | converges at both |

Commit f222863's cells gave 0.442 and 0.412 V in stage_headroom at 2.3 V, so attempt 3's cells (the limiter, the folder tails and the bleeders together; no run separates them) take 1 to 2 mV off the input headroom there, and the target's 0.4 V keeps 10 mV of margin.

converter_overload (codes from the deck's own d_cosim encoder, trtol = 0.5):

| point | full scale near Nyquist | twice full scale near Nyquist | twice full scale at 26.5625 MHz | OVR or D wrong |
| --- | --- | --- | --- | --- |
| tt (2.5 V, 27 C) | 1.330 V, G15's LT15 unit (xcore.xqb2_15_0) | 1.201 V, xfd.xqt3_1 | 1.206 V, xcoarse.xqhi.xqb1_1 | 0 of 8 |
| tt, -20 C | 1.365 V, xcore.xqb2_15_0 | 1.337 V, xcmp5.xqp1_1 | 1.328 V, xcmp1.xqp2_1 | 0 of 8 |
| tt, 85 C | 1.270 V, xcore.xqb2_15_0 | 1.271 V, xfd.xqt3_1 | 1.226 V, xfa.xqt0_1 | 0 of 8 |
| slow (2.3 V, -20 C) | 1.323 V, xcmp13.xqp2_1 | 1.322 V, xcmp5.xqp1_1 | 1.321 V, xcmp9.xqp2_1 | 0 of 8 |
| slow, 85 C | 1.136 V, xcore.xqb2_15_0 | 1.112 V, xcmpw.xqp1_1 | 1.114 V, xcore.xqtb15 | 0 of 8 |
| fast (2.7 V, 85 C) | 1.460 V, the folder pair-3 tail xfc.xqt3_1 | 1.462 V, xfd.xqt3_1 | 1.436 V, the VBL follower xbias.xqf2 | 0 of 8 |
| fast, -20 C | 1.420 V, xcore.xqb2_15_0 | 1.358 V, xcmp5.xqp1_1 | 1.348 V, xcmp12.xqp1_1 | 0 of 8 |

The highest figure is 1.462 V, on a folder pair-3 tail at 2.7 V and 85 C, 8 mV under the 1.47 V aim and 38 mV under the specification's 1.5 V. At fast and -20 C G15's LT15 unit reads 19 mV more than with attempt 2 (1.401 V). VCAS there is 2.363 V in the bias cell's sweep, against about 2.35 V with attempt 2's shift, which is the likely cause; no run separates it. The same fast deck with the input common mode 50 mV up gave 1.451, 1.461 and 1.435 V, and 50 mV down 1.450, 1.458 and 1.435 V, with 0 of 8 wrong in both.

### Step control of attempt 3

converter_overload's own step is trtol = 0.5. The fast and the fast and -20 C decks above were run again with trtol = 0.25 (copies of the same folders, by hand):

| point | trtol = 0.5 (the deck) | trtol = 0.25 |
| --- | --- | --- |
| fast | 1.4600, 1.4619, 1.4355 V | 1.4603, 1.4621, 1.4356 V |
| fast, -20 C | 1.4197, 1.3579, 1.3483 V | 1.4197, 1.3580, 1.3483 V |

Every figure moves by 0.3 mV or less and the 17 codes are the same, so the deck's figures are converged in time step. The 0.25 runs took 354 and 405 s.

## Attempt 2: a VCAS limiter, Nx=4 folder tails and overrange bleeders (recorded, not landed)

Attempt 1 (below) showed which change removes each peak, and lost operating points through the folder cascodes. Attempt 2 keeps its limiter and bleeders and replaces the cascodes by a change that adds no node, so that the folder's netlist keeps its topology. It holds every npn of converter_overload at 1.462 V at most, but its whole CI run lost two rows that the landed cells meet (Why attempt 2 is not landed, below), so the cells went back to those of commit f222863 and the converter_overload rows stay in signoff/pending with their figures. Its commits were 195afbe (the cells), 92e502f, ee76847 and bb37225 (the operating-point shunt, below), and the netlist is in them.

| change | cell | what it does |
| --- | --- | --- |
| VCAS limiter: the NMOS pair of attempt 1, with its tail a 4k rppd resistor to VSS in place of the npn sink on VBL | bias | every node of the limiter has a DC path at the operating point's zero start. DC sweep of the bias cell alone: VCAS within 2 mV of the divider at 2.3 V at every corner and both temperature ends, 2.325 to 2.355 V at 2.7 V, 28 mV under the divider at 2.5 V (tt) |
| folder tail units Nx=4 in place of Nx=1, the rsil from 448 to 490 um | folder | the four times larger emitter puts each tail's emitter 38 mV higher at 27 C and 45 mV at 85 C at the same current (a single unit's DC run at 1.2 V of base), which takes as much off the tails' VCE. In the same run the tail current stays within 1.0 % of the Nx=1 tail's at -20, 27 and 85 C (1.0, 0.6 and 0.3 %), so its temperature law holds |
| 15 uA rhigh bleeders on both collector nodes of the two overrange quads, as in attempt 1 | coarse | their cascodes never stop, so their outputs do not rise |

`signoff sim signoff/slif.toml converter_overload` on commit 195afbe (extracted core, the other cells as schematics, every corner and both temperature ends) gave:

| point | full scale near Nyquist | twice full scale near Nyquist | twice full scale at 26.5625 MHz |
| --- | --- | --- | --- |
| tt (2.5 V, 27 C) | 1.325 V, G15's LT15 unit (xcore.xqb2_15_0) | 1.201 V, xcmp5.xqp1_1 | 1.202 V, xcoarse.xqhi.xqb1_1 |
| tt, -20 C | 1.361 V, xcore.xqb2_15_0 | 1.337 V, xcmp5.xqp1_1 | 1.327 V, xcmp1.xqp2_1 |
| tt, 85 C | 1.266 V, xfc.xqt3_1 | 1.271 V, xfd.xqt3_1 | 1.226 V, xfa.xqt0_1 |
| slow (2.3 V, -20 C) | 1.322 V, xcmp13.xqp2_1 | 1.322 V, xcmp9.xqp1_1 | 1.321 V, xcmp9.xqp2_1 |
| slow, 85 C | 1.136 V, xcore.xqb2_15_0 | 1.112 V, xcmpw.xqp1_1 | 1.114 V, xcore.xqtb15 |
| fast (2.7 V, 85 C) | 1.459 V, the folder pair-3 tail xfc.xqt3_1 | 1.461 V, xfd.xqt3_1 | 1.436 V, the VBL follower xbias.xqf2 |
| fast, -20 C | 1.401 V, xcore.xqb2_15_0 | 1.358 V, xcmp5.xqp1_1 | 1.348 V, xcmp13.xqp1_1 |

The highest figure anywhere is 1.461 V (1.462 V under tighter step control, below), 38 mV under the limit, on a folder tail at 2.7 V and 85 C. The folder tails keep 8 mV under 1.47 V, against the cascodes' 1.43 V, because the Nx=4 units take off only the static 45 mV and leave the dynamic rise of the stage outputs. Every operating point converged, the slow corner's too, which failed on commit f222863's cells. overrange_errors is 0 of 8 words judged at every point: D holds 0 or 63 with OVR high wherever the input stays beyond +/-450 mV for the 1.5 ns before a sampling edge, and OVR stays low within +/-350 mV.

In the first whole CI run of these cells (commit 195afbe, clean clone, stopped once the cause was known) converter_ramp's operating point at fast failed by every stepping method, with ngspice naming xbias.xqr1d, where it had converged on commit f222863's cells. Operating-point-only copies of that deck converged with any one of the three changes taken out, and with all three kept and a 10 Gohm shunt on every node (rshunt=1e10, as frontend_dc and gain_offset have), so the operating point had little margin before and any of the changes takes it over the edge. Commit 92e502f gave converter_ramp the shunt, which draws at most 0.3 nA a node, and it converged with it at its three corners in such copies and in the CI run of bb37225.

converter_sine and converter_overload converged without the shunt at every point (CI of 195afbe, and the runs above), and commit ee76847 left it out of them, because the shunt also pulls down the collector nodes that float while both of their units are off, and so the VCE peak at the first fast edge after the operating point. converter_overload's deck with the shunt (and trtol = 0.5, which alone moves no figure by more than 1.2 mV, below) read the full-scale part near Nyquist 56 mV lower at tt (1.268 against 1.325 V, G15's LT15 unit), 24 mV lower at tt and -20 C and 39 mV lower at fast and -20 C, and the other parts within 1.3 mV. clock_stopped was given the shunt too, and its operating point at 2.7 V and -20 C then failed by every stepping method, while without it all seven of its points converged in operating-point-only copies, so commit bb37225 took it out again.

### Step control of attempt 2

converter_overload's deck of commit 195afbe, which the CI run of bb37225 ran unchanged, was run again at all seven points with trtol = 0.5 in place of the 1 that ngspice sets with d_cosim, and at fast, at fast and -20 C and at tt and -20 C with trtol = 0.25 as well (copies of the `signoff sim` run folders, by hand):

| point | bench's step (trtol = 1) | trtol = 0.5 | trtol = 0.25 |
| --- | --- | --- | --- |
| fast | 1.4589, 1.4609, 1.4360 V | 1.4601, 1.4615, 1.4358 V | 1.4603, 1.4620, 1.4359 V |
| fast, -20 C | 1.4009, 1.3578, 1.3479 V | 1.4010, 1.3579, 1.3482 V | 1.4011, 1.3579, 1.3483 V |
| tt, -20 C | 1.3605, 1.3371, 1.3274 V | 1.3607, 1.3371, 1.3275 V | 1.3608, 1.3370, 1.3275 V |
| tt | 1.3249, 1.2011, 1.2020 V | 1.3250, 1.2009, 1.2021 V | |
| tt, 85 C | 1.2658, 1.2706, 1.2264 V | 1.2663, 1.2708, 1.2264 V | |
| slow | 1.3225, 1.3217, 1.3208 V | 1.3231, 1.3220, 1.3207 V | |
| slow, 85 C | 1.1359, 1.1121, 1.1141 V | 1.1363, 1.1122, 1.1141 V | |

From trtol = 0.5 to 0.25 every figure moves by 0.5 mV or less and the 17 codes stay the same, so the figures converge at trtol = 0.5. The bench's own step reads up to 1.4 mV under the converged figures (fast: 1.4589 against 1.4603 V, and 1.4609 against 1.4620 V), and at fast and -20 C and at tt and -20 C one of the 17 codes, a sample of the sine near Nyquist, reads one code off; overrange_errors stays 0 at every point. So the rows are met with the converged figures too (1.462 V at most), but at fast the bench reads about 1.3 mV low. trtol = 0.5 in converter_overload is a change the bench needs with the next attempt, with a whole CI run to show its cost (trtol = 0.25 took 388 s of analysis time at fast against the bench's 283 s, both beside other runs).

### Why attempt 2 is not landed

The whole `.ci/run` of commit bb37225 (clean clone, 6,366 s of wall time, 626.8 CPU minutes) ended with SIGNOFF FAIL for slif on two rows that commit f222863's cells meet:

| row | attempt 2 | commit f222863's cells |
| --- | --- | --- |
| vce_powerup, highest npn VCE at power-up and power-down (powerup) | 1.598 V at slow, over 1.5 V (1.40 V at the other corners), on the limiter's own shift sink xbias.xqcs (csc to ecs), 2.4 us into the run | 1.46 V at slow |
| bias_stability (bias_loop) | no value at tt: the AC run's operating point failed by every stepping method, ngspice naming xbias.xqr1d | 76.8 deg at tt |

Every other row held: converter_overload's seven rows met with the figures above, converter_sine gave 6.001, 5.700 and 5.772 bits at tt, slow and fast (36.5 to 37.9 dB, 49.0 mW at tt), converter_ramp no missing code, frontend_dc's 20 samples at tt 0.480 LSB of DNL at worst (sample 13) and 0.599 LSB of INL (sample 6, 0.001 LSB under the limit, the next 0.536), gain_offset 0.80 mV sigma over its 30 samples, and the planted faults were caught. The limiter and the bleeders add devices to the bias and coarse cells, so they move every sample's fixed-seed mismatch draws: those tt figures are of the new draws, and the long records at slow and fast were not run on them (one start at nice 19 beside the CI runs was stopped after 4 of the slow set's 21 runs had ended without their sweeps; the likeliest cause is the bench's time limit, which counts wall time).

The power-up peak is the limiter's own device: a copy of CI's powerup deck at slow that prints every pair's figure puts the 1.598 V on xbias.xqcs, the VBH sink that sets the pair's 1.0 V shift, at 2.4 us (the early window), and again at 10.4 and 21.0 us (1.596 V); the next highest are the reference's input devices at 1.460 V. While VBH is low the sink is off and its collector, 13k from AVDD, rises with AVDD, where in the same run every other npn stays at 1.460 V at most. The next attempt needs a shift that no off npn carries (a resistor divider, or the sink's collector held under AVDD), the bias loop's operating point at tt, and then the long records at slow and fast on the moved draws.

### A lead for the next attempt (hand runs, not an attempt)

Copies of CI's decks of commit bb37225 were run by hand with the limiter's shift made by a divider in place of the npn sink: AVDD to csa 16k (rppd w=1u l=61.5u) and csa to VSS 26k (l=100u), so that csa is 0.62 of AVDD, and xrcsc, xqcs and xrcse removed. With it bias_loop's operating point converges at tt (77.8 deg, and 80.2 and 75.4 deg at slow and fast), and powerup keeps 1.364, 1.460 and 1.397 V at tt, slow and fast, as without the limiter (1.460 V at slow). The divider's comparison is softer, though: a DC sweep of the bias cell alone takes 4 to 13 mV off VCAS at 2.3 V (13 mV at fast and 85 C, 11 mV at slow and 85 C), where the npn shift took at most 2 mV and the input-headroom target at 2.3 V and 85 C has 12 mV of margin, and VCAS is 2.353 to 2.363 V at 2.7 V. converter_overload keeps 1.459, 1.462 and 1.437 V at fast and 1.410, 1.358 and 1.348 V at fast and -20 C with the divider (the bench's step), against 1.459, 1.461 and 1.436 V and 1.401, 1.358 and 1.348 V with the npn shift. So the shift wants a slope of one with AVDD and no off npn, for example a MOS sink, and these runs do not show that the operating points of the other decks hold with it.

## Attempt 1: a VCAS limiter, folder tail cascodes and overrange bleeders

This attempt held every npn at 1.43 V at most in these inputs, but it broke operating points elsewhere (below), so it was not landed.

| change | cell | what it does |
| --- | --- | --- |
| VCAS limiter: an NMOS pair compares AVDD - 1.0 V (10k at a VBH sink's 100 uA) with REFT and takes up to 150 uA out of the divider's node | bias | VCAS is 2.16 V at 2.3 V as before (within 2 mV at every corner and both temperature ends), 2.29 V at 2.5 V and 2.33 V at 2.7 V, against 2.33 and 2.49 V |
| a cascode on REFT above every folder tail, Nx=4 | folder | the tail units sit near REFT - Vbe and the cascode takes the rest |
| 15 uA rhigh bleeders on both collector nodes of the two overrange quads | coarse | their cascodes never stop, so their outputs do not rise |

An npn pair was tried first in the limiter. Its off device sat a Vbe under REFT with VCAS on its collector and reached 1.519 V at 2.3 V and -20 C, so the pair is MOS. A bleeder in every gain stage would remove the common-mode rise at its source, but the stages are in the drawn core, so the folder tails were cascoded instead.

The pair's width and the knee were chosen on a DC sweep of AVDD on the bias cell alone, with the cascodes' base current as an 8 uA load, at every corner and both temperature ends. Sixteen fingers a device (80 um) and a 10k shift were kept: at 2.3 V the limiter takes at most 2 mV off VCAS (slow at 85 C), where the input headroom row has 12 mV of margin, and at 2.7 V VCAS is 2.327 to 2.335 V. Four fingers took up to 43 mV off at 2.3 V, and a 9.1k shift 13 mV. The pair's reference device draws its current from REFT, so the bias cell's net REFT current is 0.09 to 0.12 mA out of the pin at 2.3 V and 0.05 to 0.07 mA into it at 2.7 V, where the divider alone took 0.08 to 0.17 mA in.

### Why attempt 1 is not landed

The folder tail cascodes made the whole converter's operating point fail where it had converged: converter_sine at tt in the first CI run of the fix (every stepping method failed, ngspice named xbias.xqr1d), and, in operating-point-only copies of the decks, converter_sine at fast and clock_stopped at tt and fast. True gmin stepping met a singular matrix at a folder degeneration resistor's internal node (n.xslif.xfc.xr2b.nr1#i1), as with the tail series resistor of folder-tail-series-resistor.md, because the pairs' emitter node now sits between the pairs and a cascode's collector with no DC path. That cause is not separated: on converter_sine's failing deck at fast, taking out the cascodes alone and taking out the limiter alone each made the operating point converge. Starting levels for the limiter's nodes, itl2 = 500 and a 10 Gohm shunt on every node each cured some decks and broke others. A 200k rhigh across every cascode gives that node its path, and with it and the 10 Gohm shunt (rshunt=1e10, as frontend_dc has) the operating points of converter_sine and converter_ramp at the three corners, converter_overload and clock_stopped at all seven points of their rows converged in those copies.

The next CI run on these cells (commit 45e67eb, clean clone) still lost the operating point of frontend_dc's mismatch sample 1 at tt: every stepping method failed after a singular matrix at the 200k path's internal node (n.xslif.xfc.xrk2.nr1#i1) and at xcore.ea1_0. The same path as rppd (50k and 200k) was tried on copies of that sample's deck, and both were stopped in gmin stepping before they converged. The CI run was stopped there, and the cells went back to those of commit f222863. Before attempt 1 can land, the folder pairs' emitter nodes must converge in every mismatch draw as well as at the corners. Two ways remain to be tried: starting levels for every folder pair's emitter node and every cascode's emitter in each deck, the mismatch samples included, or a keep-alive current in the gain stages' collector nodes, which removes the common-mode rise at its source, so that the folders need no cascode, but changes the drawn core.

### Results of attempt 1

Each figure is converter_overload's deck run by hand in copies of its signoff run folder with attempt 1's cells before the 200k paths below (extracted core, the other cells as schematics), at every corner and both temperature ends.

| condition | full scale near Nyquist | twice full scale near Nyquist | twice full scale at 26.5625 MHz |
| --- | --- | --- | --- |
| tt, 27 C | 1.316 V, G15's LT15 unit | 1.205 V | 1.198 V |
| tt, -20 C | 1.352 V, G15's LT15 unit | 1.350 V | 1.337 V |
| tt, 85 C | 1.257 V | 1.243 V | 1.207 V |
| slow (2.3 V, -20 C) | 1.329 V, a fine comparator's preamp unit | 1.334 V | 1.331 V |
| slow at 85 C | 1.135 V | 1.112 V | 1.114 V |
| fast (2.7 V, 85 C) | 1.399 V, the VBL follower | 1.428 V, the VBL follower | 1.427 V, the VBL follower |
| fast at -20 C | 1.391 V, G15's LT15 unit | 1.371 V | 1.356 V |

The highest figure anywhere is the VBL follower's 1.428 V at 2.7 V and 85 C, 72 mV under the limit. D holds 0 or 63 with OVR high wherever the input stays beyond +/-450 mV for the 1.5 ns before a sampling edge, and OVR stays low within +/-350 mV, at every point.

Each cause was separated on the first run's deck at fast, with commit f222863's cells and one change at a time (waveforms of the devices below, not the bench's full device list):

| cells at fast (2.7 V, 85 C) | G15's LT15 unit | top overrange quad's LT16 unit | folder pair-3 tail path, t3 to et3 | high overrange comparator's preamp tail |
| --- | --- | --- | --- | --- |
| f222863 | 1.480 V | 1.489 V | 1.504 V | 1.509 V |
| with the VCAS limiter alone | 1.323 V | 1.332 V | 1.505 V | 1.509 V |
| with the bleeders alone | 1.480 V | 1.181 V | 1.505 V | 1.413 V |

The limiter moves only the inputs, and the bleeders only the overrange quads and the comparators they drive, so the folder tails need the cascode. With the cascode the 1.50 V of the tail path is shared by two devices, and neither is the highest npn of the bench.

### Step control

Attempt 1's converter_overload decks at fast, at slow and at tt and -20 C were run again with trtol = 0.5 in place of the 1 that ngspice sets with d_cosim. Every one of the nine VCE figures moved by 0.8 mV or less (the largest at slow, twice full scale near Nyquist, 1.3340 to 1.3348 V), and the 17 codes read were the same in each.

### Netlist of attempt 1

Bias cell, below the VCAS divider:

```
* VCAS limiter
* Above about 2.4 V of AVDD an NMOS pair takes up to 150 uA out of VCAS, whose divider has
* 1.13k, so VCAS rises by only 0.4 of an AVDD step there. The inputs' collector nodes float up
* to VCAS whenever both of their units are off, and at 2.7 V the divider alone took an off unit
* to 1.53 V when the input reached the bottom tap (doc/notes/vce-beyond-full-scale.md).
* The pair compares AVDD less 1.0 V with REFT, and 10k at the 100 uA of a VBH sink sets the
* 1.0 V, so the knee follows REFT and IREF x rppd, and the matched gates cancel. MOS, because an
* npn pair's off device sat a Vbe under REFT with VCAS above it, 1.52 V at 2.3 V and -20 C.
xrcs AVDD csa VSS rppd w=1u l=38.5u
* 3k in the shift sink's collector keeps its VCE near 1.1 V at 2.7 V.
xrcsc csa csc VSS rppd w=1u l=11.27u
xqcs csc VBH ecs VSS npn13G2 Nx=1 selft=0
xrcse ecs VSS VSS rppd w=1u l=13.2u
* Sixteen 5 um fingers a device, laid out as the mirror above, so that the pair is off within
* 2 mV of VCAS at 2.3 V at every corner and both temperature ends.
xmc1 VCAS csa tcl VSS sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmc2 REFT REFT tcl VSS sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* 200 uA tail on VBL, because at 2.3 V and -20 C the pair's sources sit only 0.6 V up.
xqct tcl VBL ect VSS npn13G2 Nx=2 selft=0
xrcte ect VSS VSS rppd w=2u l=4.36u
```

Folder, each of the five tails (pair 0 shown; the dummy's cascode is xqkd ed REFT tkd), with REFT a port of the folder after VBH and the instances of slif.spice given REFT:

```
* tail cascode on REFT
* The stage outputs rise by up to 0.1 V while a stage's floating collector node is
* discharged, which took the tails to 1.50 V at 2.7 V and 85 C near Nyquist. The cascode
* holds the tails' collectors near REFT - Vbe and takes the rest, about 0.9 V at most.
* Nx=4 matches the four tail units' density.
xqk0 t0 REFT tk0 VSS npn13G2 Nx=4 selft=0
* 200k across the cascode gives the pairs' emitter node a DC path at the zero start. Without it
* the whole converter's operating point met a singular matrix at a degeneration resistor's
* internal node, as with the tail series resistor of doc/notes/folder-tail-series-resistor.md.
* It bypasses under 5 uA of the tail's 125 uA and moves no current in the pairs.
xrk0 t0 tk0 VSS rhigh w=1u l=147u
* 125 uA tail on VBH from four units over one 3.1k rsil, for 0.38 V at 31 uA a unit
* The tails must match, because at each crossing the limiting pairs and the dummy cancel.
* rsil rises 3100 ppm/K, so the tail falls 15 % from 27 to 85 C and rises 16 % at -20 C.
* That holds the pairs' linear range (2 VT + I x 339 ohm) against VT, which moves the edge
* transitions with temperature.
xqt0_1 tk0 VBH et0 VSS npn13G2 Nx=1 selft=0
xrk0 t0 tk0 VSS rhigh w=1u l=147u
```

Overrange quads (coarse_edge_quad), after xrcm:

```
* keep-alive bleeders, about 15 uA a side
* When both units on a collector node are off, its cascode stops and the node floats up toward
* VCAS. At the next crossing the input discharges it before the cascode conducts again, so the
* load current dips, the outputs rise by 0.09 V at fast and take the overrange comparators'
* preamp tails to 1.51 V. The bleeders hold every cascode on.
xrbp sp VSS VSS rhigh w=1u l=80u
xrbn sn VSS VSS rhigh w=1u l=80u
```

The SLIF converter benches and clock_stopped also had rshunt=1e10 in their option lines, and stage_headroom and ladder_dynamic read the tails and cascodes as two devices (t to tk and tk to et).

## Input common mode

stage_headroom's deck at slow, at 2.3 V and -20 C and at 2.3 V and 85 C, was run by hand with the input common mode 50 mV above and below REFT - 0.1875 V, on attempt 1's cells, whose VCAS at 2.3 V lies within 2 mV of the landed divider's. The least gain-stage input VCE was 0.392 and 0.361 V with the common mode up and 0.478 and 0.445 V with it down, against 0.442 and 0.412 V at the nominal common mode in CI, and the cascodes kept 0.358 and 0.271 V either way. The 0.4 V target at 2.3 V and 85 C therefore allows about 10 mV up. converter_overload's deck at fast with the same two shifts, on attempt 1's cells, kept 1.399, 1.428 and 1.427 V in its three parts, the same as at the nominal common mode to 0.4 mV.

On attempt 2's cells, copies of converter_sine's CI deck (commit 195afbe's, the same as bb37225's) at fast with the common mode 50 mV up and down gave 5.528 and 5.637 bits (35.04 and 35.69 dB) against 5.772, and 1.412 and 1.413 V of VCE against 1.418 V; converter_overload's deck at fast gave 1.451, 1.461 and 1.435 V with the common mode up and 1.450, 1.458 and 1.436 V with it down, against 1.459, 1.461 and 1.436 V, with overrange_errors 0 of 8 in both. The same converter_sine copy with the common mode down and the 10 Gohm shunt added stopped with 'timestep too small' at 172.7 ns (ngspice named xbias.xqr1d), and without the shunt it ran to its end, which is one more reason the sine benches leave the shunt out.
