# VBL reference loop with 15 degrees of phase margin

The bias_loop testbench breaks each reference loop at the reference transistor's base (the VBHSENSE and VBLSENSE ports of the bias cell) and measures its loop gain by Tian's method, with the whole converter on the lines. At the typical corner the VBH loop crossed over at 24 MHz with 80 degrees of margin, but the VBL loop crossed over at 698 MHz with only 15 degrees, against the 45 degrees that the specification's bias_stability row requires.

Cause: the VBL loop's high-impedance node is the PMOS mirror output (irl), which drives the base of the follower xqf2 and carries only device and wire capacitance. The loop therefore had no dominant pole of its own and crossed over beyond the pole that the follower's output resistance makes with VBL's 1 pF and the 40 tail bases. The VBH loop has its dominant pole at the IREF pin, which carries 1 pF of MIM capacitance and the receiver's output capacitance.

Fix: a 2 pF MIM capacitor (xdecr) now holds irl to VSS. The VBL loop then crosses over at 49 MHz with 78 degrees of margin at tt. A 4 pF capacitor gave 25 MHz and 84 degrees, which does not justify twice the area.

The capacitor first went from irl to VSS, and every power-up transient with it stopped with 'timestep too small' (at xbias.xqr1, or at a thermal node of an input-core resistor) as AVDD passed 1.5 to 1.6 V. It had to charge from the mirror's small start-up current, so VBL stayed low and then snapped up with the 40 tails on it, and until then the VBL follower carried AVDD (1.64 V at tt with a 2 us ramp). Taken to AVDD instead, the capacitor lets irl and VBL rise with AVDD. The loop gain is the same, because AVDD is an AC ground, and a bias and input-core power-up at tt then ran through with both a 2 us and a 20 us ramp.
