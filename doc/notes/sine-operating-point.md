# converter_sine at tt stopping at its operating point

In the sign-off run of commit 7e0556e, converter_sine at tt stopped before its first time point: gmin stepping, source stepping and the transient operating point all failed, at the bias reference xbias.xqr1. The sine then started at zero input. converter_ramp at tt, whose input starts at -0.42 V, and the same sine at slow converged by true gmin stepping.

Cause: not found, beyond the small margin of the whole converter's operating point (doc/notes/mismatch-operating-point.md). The input at t = 0 is the only difference between the two benches at their operating point.

Fix: the sine starts at its negative peak (phase -90 degrees). A coherent record's SNDR does not depend on the phase. `signoff sim` of converter_sine then converged at tt and slow and ran through, with ENOB 6.08 at tt and 5.77 at slow (schematic).
