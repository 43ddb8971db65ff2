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
