# Front-end bandwidth and coarse-to-fine delay

The chain from VINP/VINN to the comparator inputs should start at 1.2 GHz or more at the slow corner, and the coarse path should match the fine path's delay within 200 ps. frontend_ac measures fine signal 12 at the -25 mV crossing (G7 through folder FD) and C24 at its -100 mV threshold, on the schematic with the npn stand-in for the comparator load on the ring taps and the coarse outputs. With the comparator cell itself on the ring taps (clock held, master tracking) the fine path gives 0.57 GHz and 522 ps at tt, so the stand-in flatters it slightly.

| corner | bw_ghz | delay_ps | coarse_bw_ghz | coarse_delay_ps | coarse_delay_diff_ps |
| --- | --- | --- | --- | --- | --- |
| tt | 0.59 | 514 | 0.81 | 288 | 226 |
| slow | 0.53 | 567 | 0.71 | 324 | 243 |
| fast | 0.65 | 467 | 0.93 | 255 | 212 |

Both figures fail at every corner. The fine path has half the bandwidth it needs, and the coarse path leads by more than the encoder allows.

Cause: at tt the chain splits into these sections, each taken from the node voltages of the same AC run.

| section | -3 dB (GHz) | delay at 100 MHz (ps) |
| --- | --- | --- |
| 50 ohm source to the input bases (VINP - VINN) | 1.12 | 133 |
| input bases to the cascode emitters (sp7 - sn7) | 16 | 140 |
| cascode emitters to the stage output (G7) | 1.38 | 115 |
| stage output to the folder output (FD) | 1.36 | 122 |
| folder output to fine signal 12 | flat | 3 |

Three poles between 1.1 and 1.4 GHz already put the chain near 0.6 GHz. The input pole corresponds to about 2.8 pF a side, above the 2.5 pF of the budget. In the section into the cascode emitters the phase turns by 170 degrees while the gain falls by only 30 %, the signature of a right-half-plane zero near 2 GHz. Feed-forward through the base-collector capacitance of the 96 input units on each of sp and sn would give such a zero, since it carries the input into the node with the opposite sign of the transconductance. The coarse quads have 4 units a transistor, so their nodes are about twelve times lighter, and their path lacks these delays.

Open question: the fine path needs every pole well above 1.2 GHz (2.4 to 2.8 GHz each for three or four equal poles), which means a lower source-side capacitance or a buffered input, a lower load resistance or capacitance at the gain-stage and folder outputs, and a check of the cascode-emitter node. Once the fine path is fixed, the coarse path's delay must be matched to it again, for example with a deliberate pole in the coarse one-fold stages.

## Cost of larger folder pairs

The folder try of front-end-mismatch-contributors.md (eight units a side in the pairs, not kept) put twice the collectors on each folder output and twice the bases on each gain-stage output. frontend_ac on the extracted core then gave 0.39, 0.35 and 0.43 GHz at tt, slow and fast, against 0.47, 0.42 and 0.53 GHz with four units, and a fine-path delay of 713 ps at tt. The coarse lead grew from 289, 316 and 268 ps to 391, 427 and 362 ps. At 97 MHz and full scale the input moves about 0.24 V/ns, so 391 ps of lead is about 7.6 LSB, near the encoder's 8 LSB of coarse margin.

## Coarse path delayed to the fine one

A 10 um by 10 um MIM capacitor on each output of the coarse one-fold stages (coarse_fold, which drive C24 and C40), about 150 fF on their 1.6k loads, meets the coarse target at every corner. The figures are from frontend_ac on the extracted core, as ngspice runs of the decks of the CI run of commit 84bd62d with only the coarse cell changed, and `signoff sim` gave the same for the kept size.

| capacitor a side | tt | slow | fast |
| --- | --- | --- | --- |
| none (84bd62d) | 289 ps | 316 ps | 268 ps |
| 8 um by 8 um | 139 ps | 138 ps | 143 ps |
| 10 um by 10 um | 60 ps | 47 ps | 76 ps |

The coarse path's own bandwidth falls from 0.72 to 0.40 GHz at tt. The model at slow gave the same 32.024 dB at 97 MHz with and without it, so the coarse lead costs the model nothing there.

That try was not kept. The kit draws a mismatch value for every cap_cmim instance, so the four new capacitors move every later draw of the fixed-seed mismatch set. In the whole CI run of commit c007c18, which had them and the refitted ring, the 20 frontend_dc samples were a new set: the peak DNL reached 0.515 LSB in sample 10 and sample 9 set OVR wrong, where the landed set gives 0.464 LSB and no error. Those rows hold on the landed draws only with the thin margin that review finding R33 describes, so the capacitors wait until the front end has more margin against mismatch. The refitted ring of ring-delay-series-fit.md, which resizes resistors but adds no device, kept the landed draws.

## The landed coarse capacitors

The folders with eight units a side and the fitted ring (ring-delay-series-fit.md) took the fine path's delay to 794, 881 and 723 ps at tt, slow and fast, and the coarse lead to 421, 455 and 396 ps. The coarse one-fold stages and the window stage (coarse_window, which drives W) now each carry a 14 um by 14 um MIM capacitor on both outputs, about 0.29 pF on their 1.6k loads. The window stage gets the same capacitors, because its lead would otherwise stay near 0.4 ns. The figures come from `signoff sim signoff/slif.toml frontend_ac --corner tt,slow,fast` on the extracted core, and the 12 um and 14 um rows at tt from ngspice runs of that bench's deck with the capacitors alone changed.

| capacitor a side, at tt | coarse delay | fine delay | difference |
| --- | --- | --- | --- |
| none, ring as landed before | 373 ps | 742.5 ps | 369.6 ps |
| 12 um, ring as landed before | 682 ps | 742.5 ps | 60.8 ps |
| 14 um, ring as landed before | 771 ps | 742.5 ps | 28.7 ps |

| 14 um, fitted ring | tt | slow | fast |
| --- | --- | --- | --- |
| fine-path delay | 794.0 ps | 881.0 ps | 722.7 ps |
| coarse-path delay | 771.3 ps | 869.1 ps | 672.4 ps |
| coarse_delay_diff_ps | 22.8 | 11.9 | 50.3 |
| coarse bandwidth | 0.241 GHz | 0.203 GHz | 0.289 GHz |
| fine bandwidth (frontend_bandwidth) | 0.337 GHz | 0.297 GHz | 0.379 GHz |

Their draws are part of the new fixed-seed set, on which the mismatch rows are judged (front-end-mismatch-contributors.md).

## Three tries on the fine path's bandwidth

Each try below is an ngspice run of frontend_ac's deck from the CI run of commit 84bd62d at tt (extracted core), with the cells changed in the run folder's copy only.

| try | change | bw_ghz | fine delay at 100 MHz |
| --- | --- | --- | --- |
| none | | 0.475 | 607 ps |
| 1 | gain-stage loads halved (1.74k to 0.87k), so the stage gain halves | 0.474 | 597 ps |
| 2 | folder loads halved (1.6k to 0.8k), ring segments and series resistors halved with them | 0.60 | 516 ps |
| 3 | both | 0.62 | 494 ps |

Each try halves the front end's gain and swing, which the comparators' offsets and the folder's knee cannot afford, so none was kept. Even so the chain stays near half its target, because the 50 ohm source against the input bases is a pole of its own at 1.12 GHz (table above). Those bases are the 48 units a transistor that hold the gain-stage offset under its 1.0 mV limit (0.89 mV, gain_offset). The offset grows as the inverse root of the unit count, so 38 units are the fewest that keep 1.0 mV, and they would move the pole only to about 1.4 GHz, which with the two stage poles behind it still leaves the chain below 1.2 GHz. With that pole in place no change behind it can meet the target, so the row stays open with its best figure on the landed design (0.47 GHz at tt, 0.42 GHz at slow) until the input is buffered or the source impedance falls, which are choices of the architecture and of the receiver.
