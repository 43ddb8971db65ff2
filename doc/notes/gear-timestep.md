# Whole-converter transients stopping at clock edges

In the first sign-off run of the whole converter, three of the six runs stopped with 'timestep too small': converter_ramp at tt (0.75 ns) and fast (0.55 ns), both at the bias reference xbias.xqr1, and converter_sine at fast (5.0 ns) at a folder pair. They used gear integration with a 50 ps maximum step. With trapezoidal integration the fast runs stopped at 2.5 and 12.5 ns, again at xbias.xqr1, and the tt runs at 107 and 137 ns at the comparator's level-shift pair (xcmp4.xqa and xcmp0.xqa). Every stop fell on a clock edge.

Cause: at each clock edge the 19 comparators' tails switch together. The kick reached nodes with almost no capacitance of their own, the undecoupled bias lines and IREF pin, which an ideal current feeds, and the internal nodes of the comparator and clock buffer (the HV PMOS mirror gates in particular), which had no wire load. Newton iterations there failed until the step collapsed.

Fix: the bias lines and the IREF pin get MIM decoupling (2 pF on VBH, 1 pF on VBL, VCAS and IREF), every internal node of the comparator and clock buffer gets 2 fF of estimated wire load, and the comparator outputs and DCLK carry their estimated encoder loads in the benches. The benches use the default trapezoidal integration with up to 100 Newton iterations a time point (itl4=100). With these, converter_sine and converter_ramp at fast ran through 16 ns, past the earlier stops, but in the full sign-off runs they stopped again at 22.5 and 27.5 ns, at a gain-stage cascode and at a comparator's level-shift pair.

Still open at the fast corner. Two more tries, each over the first 40 ns of converter_sine at fast, did not get through: 0.5 pF more on the VBL reference's node irl (stopped at 5.0 ns), and 100 ps clock edges in place of 50 ps (stopped at 15.1 ns, at xbias.xqr1). A third, gear integration with the same fixes, was stopped before it reached a result, to free the machine for the sign-off. A run without the encoder's d_cosim and bridges stopped at 2.5 ns, at a comparator's level-shift pair, so the digital side is not the cause. The fast-corner rows of the converter benches stay pending with this reason.

## Fast corner, second round

Each try below ran converter_sine at fast over its first 60 ns, with the clock at 1.45 to 1.75 V, on one thread (scratch copies of the deck that `signoff sim` wrote, with only the stop time and the named change altered).

| try | change | result |
| --- | --- | --- |
| 1 | none (trapezoidal) | stopped at 27.53 ns, halfway up a sampling edge, 'trouble with xslif.xbias.xqr2', with the time step at 6e-23 s |
| 2 | 2 pF more on the VBL reference's high-impedance node irl | stopped at 20.03 ns, at a falling edge, at xbias.xqr1 |
| 3 | the comparator's level-shift PMOS 8 um wide in place of 4 um, which lifts xqa from 0.23 V of VCE at 85 C | stopped at 12.53 ns, at xbias.xqr1 |
| 4 | Gear integration (`method=gear`), circuit unchanged | ran through 60 ns, 1,977 time points, 5 minutes of CPU |

In try 1 the bias lines were saved at every point: VBH stayed within 1.0751 to 1.0770 V and VBL within 0.8476 to 0.8477 V over the last 5 ns, and the VBL loop's node irl within 0.5 mV, so neither reference loop rings at the edge. The time step fell to 6e-23 s, where every capacitor holds its node, and Newton still failed. The named device and the time of the stop moved with changes that leave the circuit's behaviour at that instant alone (tries 2 and 3, and the earlier tries above).

Cause: the evidence points at the trapezoidal rule, not at a node of the circuit. At the sampling edge 19 comparators switch at once, and the trapezoidal rule, which has no damping, carries the previous step's capacitor currents into the next one. With the charge models of the kit's PSP and VBIC devices that makes the iteration at the edge diverge, which the tool notes also record for the MOS models.

Fix: the converter benches integrate by Gear (second order), which damps that error. Nothing else changed, and no tolerance was loosened. Try 3's wider PMOS was not kept, because it did not help and would slow the level shift. The CPU time and time points of the whole runs with Gear against the trapezoidal ones at tt are in the README.

## Stops within the first nanosecond

Once the overrange comparators, the four-unit preamps and the new bias cell were in, converter_sine and converter_ramp at fast stopped again with Gear integration, at 0.35 and 0.45 ns, at xbias.xqr1, long before the first clock edge. The same stop at 0.445 ns had appeared at tt with self-heating on in the input core.

Cause: with CLKP low at t = 0 every slave latch holds, and a latch has three DC solutions. In the runs that stopped, the operating point had put every slave at its metastable middle solution (sn and sp within 50 uV of each other, 2.568 V at fast), and in the transient all 21 slaves flipped together within half a nanosecond. A .nodeset toward one stable state helped the sine but not the ramp, whose operating point still ended metastable.

Fix: the converter benches give each slave's sn and sp an .ic without uic, which holds them in one stable state for the operating point alone and frees them at t = 0. Over 4 ns the ramp at fast then ran past the stop and the first clock edge, and the whole runs at slow and fast ran to their ends (commit 900a87d, README).
