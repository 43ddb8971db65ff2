# Folder tail series resistors and the operating point

The circuit that this note calls landed is on the branch redraw-rsil (commit b04d6f7), not in this tree: its whole CI run failed (doc/notes/front-end-redraw-branch.md), so the cells here are still those of commit 862b197.

With the folder tails on rsil, a 600 ohm rppd resistor was placed in every folder tail's collector, between the pairs' common emitter node and the four tail units, to take 75 mV off the tails' VCE at 2.7 V and 85 C. In the whole `.ci/run` of commit e8bb6d3 (clean clone) it broke two benches that had converged before:

| bench | result with the resistors |
| --- | --- |
| folder_offset, 20 samples at tt | 16 of 20 lost their operating point, 'singular matrix' at the internal node of a folder degeneration resistor (n.xfolder.xr2b.nr1#i1) |
| clock_stopped at fast, at fast and 85 C, and at tt and 85 C | the transient's operating point failed, after 'singular matrix' at a core load resistor's internal node |

On copies of those run folders, the resistors taken out (each tail's collector back on the pairs' common node) made samples 1, 2 and 3 of folder_offset and the three clock_stopped points converge, where samples 1 and 2 and every clock_stopped point failed with them. Taking out the bias cell's 100k diode paths alone, or putting the folder tails back on rppd with the resistors kept, moved which run failed and did not cure it. The likeliest reading, not shown directly, is that the node between the resistor and the tail collectors, which no junction holds while the tails are off, is one more node that gmin alone must hold at the zero start.

Fix: the resistors are removed, and `signoff sim signoff/slif.toml folder_offset --corner tt` then converged in all 20 samples. The folder tails' highest VCE at fast rises by their 75 mV again: stage_headroom's copies without them gave 1.416 V at DC at fast and 85 C, and ladder_dynamic's tail VCE at fast was 1.4635 V, 36 mV under the limit.
