# SLIF8's dynamic ladder tap error

ladder8_dynamic drives input_core8 with a full-scale 97 MHz sine through 50 ohm a side, with the 12 folders and the coarse channel as load and REFT from 2 ohm, as SLIF's ladder_dynamic does. It runs three input periods and takes the largest excursion of any tap from its operating point after the first. The design target is 0.8 mV (design review S5), for which the plan budgets about 350 pF of MIM, and input_core8 carries that 350 pF, graded from 4.3 pF at LT1 to 15.7 pF at LT35.

| corner | tap error | worst tap | highest VCE |
| --- | --- | --- | --- |
| tt | 1.745 mV | LT16 | 1.166 V |
| slow | 1.897 mV | LT16 | 0.948 V |
| fast | 1.573 mV | LT15 | 1.456 V |

The figures are schematic, on coarse8's 22 um capacitors (runs lad8_tt2, lad8_slow2 and lad8_fast2). The row misses at every corner by about a factor of two, and input_core8 was not changed.

## Where the error lies

At tt the error rises from 0.29 mV at LT1 to 1.74 mV at LT15 and LT16, falls to 0.51 mV at LT28 and rises again to 0.84 mV at LT35. As in SLIF, it peaks at the middle of the ladder, where the pairs switch while the input's slope is steepest, while the decoupling is graded toward the sink end.

## What the target would take

These hand runs scaled the decoupling in an ngspice copy of the tt run folder, with nothing else changed. The copy still had coarse8's first-cut 18 um capacitors, with which the bench gives 1.744 mV.

| decoupling | MIM area | tap error at tt | worst tap |
| --- | --- | --- | --- |
| as landed, 350 pF | 233,000 um2 | 1.744 mV | LT16 |
| the same 350 pF, 10 pF on every tap | 232,000 um2 | 1.608 mV | LT16 |
| every capacitor 2.18 times larger | 509,000 um2 | 0.894 mV | LT12 |
| every capacitor 2.5 times larger | 583,000 um2 | 0.822 mV | LT12 |

The error falls more slowly than 1/C, because the 6.25 ohm segments begin to matter as the capacitors grow. By this trend the target needs about 2.6 times the present decoupling at tt (near 0.9 nF and 0.6 mm2 of MIM) and about three times at slow, or a stiffer ladder. Spreading the 350 pF evenly gains only 8 %. Either change belongs with the core's floorplan, as review finding S5 asks.
