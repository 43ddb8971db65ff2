# Converter operating point on the merged input core at fast

With the input core's parallel units merged, converter_sine's operating point at the fast corner failed in the first whole CI run of the merged netlist: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient's own operating point stopped with 'timestep too small' at the VBH reference's collector diode (xbias.xqr1d). converter_ramp and converter_sine at tt and slow, bias_loop and powerup at every corner converged in the same run. The unit-by-unit netlist had converged at fast.

Likely cause, not isolated: ngspice adds its gmin across each instance's junctions, so 48 units carry 48 times the conductance of one merged instance during gmin stepping, and the stepping takes another path. converter_sine at fast starts at the input's negative peak, 0.39 V below mid-scale.

Fix: both converter benches give the 16 ladder taps their nominal levels (25 mV a segment below REFT) as the starting guess, as frontend_dc does. Operating points with that guess (ngspice runs of the CI's decks with the transient cut to 1 ns):

| bench | corner | Newton iterations | result |
| --- | --- | --- | --- |
| converter_sine | fast | 2,739 without the guess, 1,801 with it | fails without, converges with |
| converter_sine | fast, with a 10 Gohm node shunt in place of the guess | 2,653 | converges (not kept: it adds to the circuit) |
| converter_sine | tt, slow | 2,106, 1,911 | converges |
| converter_ramp | tt, slow, fast | 1,469, 1,848, 2,071 | converges |
