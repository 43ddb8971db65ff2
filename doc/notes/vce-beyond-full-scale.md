# VCE beyond full scale and near Nyquist

CI's transients drove only a 26.6 MHz full-scale sine and a ramp inside the range. The same converter deck at fast (ff, 2.7 V, 85 C, extracted core) with a full-scale sine at 98.44 MHz reached 1.504 V on the folders' pair-3 tails, and with inputs of 1.5 and 2 times full scale 1.616 V on the top overrange quad (xcoarse.xqtop) and 1.586 V on G15, over the specification's 1.5 V.

converter_overload now drives these inputs in one short transient: four cycles of a full-scale sine at 98.4375 MHz from the operating point at its negative peak, the same frequency raised to twice full scale over one cycle and held for three, and one cycle of twice full scale at 26.5625 MHz. It prints the highest VCE of each part with its device. Its first run, at fast and at 2.7 V and -20 C on commit f222863's cells, gave:

| part of the input | fast (2.7 V, 85 C) | 2.7 V, -20 C |
| --- | --- | --- |
| full scale near Nyquist | 1.504 V, xfc.xqt3 (folder tail) | 1.534 V, xcoarse.xqtop.xqb2 (LT16 input) |
| twice full scale near Nyquist | 1.509 V, xcmphi.xqp3 (preamp tail) | 1.375 V |
| twice full scale at 26.5625 MHz | 1.473 V, xcmplo.xqp3 | 1.401 V |

## Cause

In each quad one collector node carries the VINP unit of pair a and the tap unit of pair b. Below the stage's own crossing both are off, so that node's cascode carries nothing and the node floats up toward VCAS while the off units' emitters sit one Vbe under their bases. Waveforms saved from copies of the run folders show three effects of it.

- After the operating point every stage's node has floated fully. At the first fast edge the tap unit's emitter falls to LT15 - Vbe (LT16 in the overrange quad) before the unit turns on and discharges its collector, which gives the 1.53 V peaks at -20 C in the first 15 ns. Later cycles leave the nodes less time to float, so they reach 1.26 to 1.37 V.
- When a stage crosses, its input unit first discharges the floated node, about 0.4 V on roughly 0.5 pF, before current reaches the cascode and the load. The load current dips, so the stage's common-mode node gt rises by up to 0.14 V (2.467 to 2.607 V on G14 near Nyquist at fast) and the stage output that carries no current rises with it. The folder pair's emitter follows the higher base, which takes the folder tails to 1.50 V at 2.7 V and 85 C.
- The overrange quads do the same to their own outputs (0.09 V), and the overrange comparators' preamp tails, one Vbe under those outputs, reach 1.51 V.

VCAS moves all the floated nodes, because it is 0.804 of AVDD - REFT above REFT (2.49 V at 2.7 V). Lowering it removed the first effect and left the second and third unchanged (second row of the table below). The folder tails and the preamp tails are AVDD-hung nodes one Vbe down to a VBH sink, so they need their own fixes.

## Fix

| change | cell | what it does |
| --- | --- | --- |
| VCAS limiter: an NMOS pair compares AVDD - 1.0 V (10k at a VBH sink's 100 uA) with REFT and takes up to 150 uA out of the divider's node | bias | VCAS is 2.16 V at 2.3 V as before (within 2 mV at every corner and both temperature ends), 2.29 V at 2.5 V and 2.33 V at 2.7 V, against 2.33 and 2.49 V |
| a cascode on REFT above every folder tail, Nx=4 | folder | the tail units sit near REFT - Vbe and the cascode takes the rest |
| 15 uA rhigh bleeders on both collector nodes of the two overrange quads | coarse | their cascodes never stop, so their outputs do not rise |

An npn pair was tried first in the limiter. Its off device sat a Vbe under REFT with VCAS on its collector and reached 1.519 V at 2.3 V and -20 C, so the pair is MOS. A bleeder in every gain stage would remove the common-mode rise at its source, but the stages are in the drawn core, so the folder tails were cascoded instead.

The pair's width was chosen on a DC sweep of the bias cell alone, with the cascodes' base current as an 8 uA load. At 2.3 V the limiter takes at most 2 mV off VCAS (slow at 85 C), where the input headroom row has 12 mV of margin.

## Results

Each figure is converter_overload's deck run by hand in copies of its signoff run folder with the cells of the commit that holds the fix (extracted core, the other cells as schematics), at every corner and both temperature ends.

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

## Step control

converter_overload's decks at fast, at slow and at tt and -20 C were run again with trtol = 0.5 in place of the 1 that ngspice sets with d_cosim. Every one of the nine VCE figures moved by 0.8 mV or less (the largest at slow, twice full scale near Nyquist, 1.3340 to 1.3348 V), and the 17 codes read were the same in each.
