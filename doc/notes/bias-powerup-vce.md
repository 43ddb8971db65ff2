# Bias devices above 1.5 V at power-up

The powerup testbench ramps AVDD, DVDD, IREF and REFT in the orders that the datasheet allows and takes every npn's VCE at every time point. In its first runs at the slow corner the highest VCE was 1.58 V with IREF enabled before AVDD rose, and 1.78 V with REFT still absent at full AVDD. Every device above 1.5 V was in the bias cell.

| device | case | VCE at slow |
| --- | --- | --- |
| xqcas, the VCAS sink | REFT absent, AVDD at 2.3 V | 1.78 V |
| xqr1, the VBH reference | REFT absent, AVDD at 2.3 V | 1.65 V |
| xqr1, xqr2 and xqcas | AVDD passing 1.6 to 1.75 V | 1.55 to 1.58 V |

Cause: while AVDD is below about two Vbe the lines cannot reach their levels, because VBH sits one Vbe below the IREF pin, which cannot rise above AVDD. Each reference then carries two Vbe less the small drop of its collector resistor at its small current, and the VCAS sink carries AVDD. With REFT absent the ladder sinks saturate, their base-collector junctions pull VBH down to 0.95 V, and the starved VCAS sink and VBH reference carry even more.

Fix: each reference now has a diode-connected npn in its collector in place of the 4k resistor, so it carries one Vbe at any current. VCAS comes from a 1.25k over 11.25k divider from AVDD, which needs no npn at all and sets VCAS at 0.9 x AVDD (AVDD - 0.25 V at 2.5 V, as before). The VBL compensation capacitor goes to AVDD (see the note on the VBL loop margin). With trapezoidal integration the powerup runs stopped with 'timestep too small' at the VBH reference as AVDD passed about 1.5 V, so the testbench uses gear integration.
