# Operating points at fast after the redraw

The first whole `.ci/run` of the redrawn tree (the folders, the span's units, the coarse capacitors, the fitted ring and the cascoded clock receiver together) met every row at tt and slow, but three benches gave no figure at fast:

| bench at fast | what ngspice did |
| --- | --- |
| clock_stopped, and the same corner at 85 C | the operating point failed through dynamic and true gmin stepping, source stepping and the transient operating point |
| frontend_ac | the fine path's operating point at -25 mV converged, and the coarse path's at -100 mV failed through every fallback |
| converter_sine | the operating point converged, and the transient stopped with 'timestep too small' at 2.584 ns, 84 ps into the first clock edge |

Each named xbias.xqr1d, the first device whose check failed, which is not the cause (the tool notes on 'timestep too small'). None of these had failed in the earlier block runs of trees that each carried only one of the changes, and the merged cells, the unit cells and the clock buffer's starting levels each moved which one failed. Reruns of the run folders' decks, ngspice -b on one thread, separate the causes.

| rerun at fast | operating point | transient |
| --- | --- | --- |
| clock_stopped, cells merged (as in the run) | failed | |
| clock_stopped, cells unit by unit | converged | |
| clock_stopped, cells merged, clock buffer started at its held levels | converged | ran to its end, 1.4413 V |
| converter_sine, cells merged (as in the run) | converged | stopped at 2.584 ns |
| converter_sine, cells unit by unit | failed | |
| converter_sine, cells unit by unit, clock buffer started at its held levels | converged | stopped at 2.584 ns |
| the same with chgtol = 1e-16, reltol = 5e-4 or trtol = 0.5 | converged | each ran through the first 8 ns, 1.44219, 1.44217 and 1.44217 V |
| converter_sine, cells merged, clock buffer started at its held levels | converged | ran through the first 8 ns, 1.44219 V |
| frontend_ac, clock buffer started at its held levels | the coarse path's failed | |
| frontend_ac, the same with rshunt = 1e10 | both converged | bw_ghz 0.37883, coarse_delay_diff_ps 50.3 |

Cause: with the cascoded receiver the whole converter's operating point at fast depends on where the iteration starts, as frontend_dc's did before its starting levels (frontend-dc-operating-point.md). The clock buffer's twelve nodes start at zero, far from their solution, and gmin stepping either fails or reaches a state from which the first clock edge cannot be followed.

Fix: converter_sine, converter_ramp and clock_stopped start the clock buffer at its held levels, the nodeset that frontend_dc uses, because at t = 0 the clock is held with CLKP low in all three. frontend_ac gets the same levels and frontend_dc's 10 Gohm node shunt. With them every operating point converged at tt, slow and fast and at the temperature ends of clock_stopped, in copies of the run folders cut to the first 5 or 8 ns.

The fast converter_sine with the merged cells and the clock buffer's held levels then ran to its end (ngspice -b in a copy of the run folder): ENOB 5.616, SNDR 35.567 dB, 58.23 mW and 1.46427 V of VCE, in 35,763 time points. With trtol = 0.5 the same deck took 44,152 time points and gave the same 128 codes and 1.46427 V (0.001 mV apart), so the figure is converged in time step and the bench keeps its step options.
