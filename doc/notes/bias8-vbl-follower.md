# bias8's VBL follower at 2.7 V

The first run of `make slif8_long` (the 128-sample sine at every corner, on the work tree of commit 3aeeceb) gave 1.641 V as the highest VCE at fast, against the 1.5 V limit, while tt and slow gave 1.347 and 1.242 V.

Cause: bias8 took SLIF's bias cell with the VBL follower (xqf2) made Nx=2 and its collector resistor cut from 10k to 4k, for the 72 stage tails' base current. Its comment claimed a VCE under 1.4 V at 2.7 V, which no run had checked. An operating point of the same deck at fast, with every npn's collector and emitter read from it, put xqf2 at 1.636 V, the highest of the converter's 1,432 pairs; the next were the coarse comparators' preamps at 1.440 V.

Fix: 8k over the follower drops about 0.55 V at its 70 uA, as SLIF's 10k does at 50 uA. The same operating point at fast then gave 0.84 V on VBL and 1.440 V as the highest VCE, in the comparators' preamps, as in SLIF. The long sine was not run again on the fix in this record, so vce8_sine stays pending with the first record's figure.
