# VBL follower above 1.5 V at the fast corner

No npn may see more than 1.5 V from collector to emitter. At 2.7 V and 85 C the VBL follower in the bias cell (xqf2, collector cf2, emitter VBL) sits at 1.57 V at its operating point and reaches 1.585 V in ladder_dynamic, the highest VCE of the front end. At tt it is 1.30 V.

| node at fast | voltage |
| --- | --- |
| AVDD | 2.700 V |
| cf2 | 2.420 V |
| VBL | 0.846 V |

Cause: the follower carries about 50 uA, the VBL bleed current and the base currents of the tails on the line, so its 22.8 um collector resistor (xrf2c, about 5.3k at res_bcs) drops only 0.28 V. Every other drop in the stack is a Vbe or a small emitter-resistor voltage, so the VCE follows AVDD.

Fix: the collector resistor is now 10k (38.2 um), which drops about 0.5 V at the follower's current, so its VCE stays near 1.38 V at fast by hand estimate. stage_headroom and the converter benches print the VCE again. The VBH follower (xqf1, 1.28 V at fast) and the cascode-line sink (xqcas, 1.30 V) stay below the limit and need no change.
