# VBH reference in the benches

The benches first built the VBH line as a diode-connected npn13G2 with 100 uA into its collector and an emitter follower whose base is that collector. Its reference transistor reached 1.58 V of VCE at the typical corner and 1.68 V at -20 C, which alone fails vce_max_v.

Cause: the reference's collector sits one follower Vbe above VBH and its emitter one Vbe below, so it carries two Vbe.

Fix: the benches now copy bias.spice, where a 4k resistor in the reference's collector takes 0.4 V off that VCE. The stand-in is scanned with the blocks under test.
