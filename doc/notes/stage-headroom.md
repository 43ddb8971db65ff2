# Gain-stage headroom at slow and fast

The architecture asks for at least 0.4 V of VCE on the gain-stage input transistors at the top of the input range. stage_headroom sweeps VD from -0.44 to +0.44 V (full range and 10 % over) through the front end with its ring, on the schematic, and gives these least VCE values.

| corner | input | cascode | stage tail | folder pair | folder tail | vce_max_v |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.513 | 0.378 | 0.460 | 0.424 | 0.962 | 1.110 |
| slow | 0.322 | 0.442 | 0.396 | 0.476 | 0.710 | 0.892 |
| fast | 0.701 | 0.302 | 0.543 | 0.356 | 1.233 | 1.378 |

The input transistors miss 0.4 V at slow, and the cascodes have the least headroom at fast. Breakdown is not at risk, since the highest VCE in these stacks is 1.38 V at fast (folder tail xfa.qt0).

Cause: the cascode base VCAS is AVDD - 0.25 V at every corner (2.05 V at slow), and the cascode's Vbe at slow (0.80 V at Nx=10) leaves the input collectors at 1.24 V. At VD = +0.44 V (VINP = 1.67 V) the VINP device of G0 (xcore.qa1_0, collector sn0, emitter ea1_0) has its emitter at 0.92 V, so its VCE is 0.32 V. The review (R5) accepted about 0.3 V at slow. At fast the stage output swings 0.4 V below VCAS, so the cascode's base-collector junction is forward biased by 0.38 V at the low output (G0N at 2.07 V against VCAS at 2.45 V) and its VCE is 0.30 V (xcore.qcn0).

Open question: raising VCAS enough for 0.4 V at slow (2.12 V, AVDD - 0.18 V) would take the cascode to about 0.23 V at fast, because VCAS and the stage output both follow AVDD while the Vbe between them shrinks at fast. Both could be met with, for example, a VCAS that tracks Vbe as well as AVDD, a smaller stage swing or common-mode drop, or a lower input common mode.
