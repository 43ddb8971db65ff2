# frontend_dc: a mismatch sample's operating point with the extracted core

With the extracted input core, self-heating on, 19 of the 20 fixed-seed mismatch samples of frontend_dc converged at tt (`signoff sim signoff/slif.toml frontend_dc`, commit 83669a6). Sample 13 did not: the temperature limiting function of the npn model received NaN, ngspice reported 'singular matrix' at the internal node of ladder segment LT15 to LT16 (the 12.5 ohm segment next to the sink), dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the DC sweep stopped at its first point. That voided dnl_mismatch, inl_mismatch and overrange_mismatch. With the schematic core (self-heating off) all 20 samples had converged.

Each try below is a scratch copy of sample 13's run.

| try | result |
| --- | --- |
| every slave latch given a state by .nodeset | fails as before |
| and VBH, VBL, VCAS and IREF given their tt levels by .nodeset | fails |
| gminsteps=50 and srcsteps=50 in place of the nodesets | fails within 15 s |
| mismatch off in the one ladder segment (mm_ok=0), for diagnosis only | converges by true gmin stepping |
| self-heating off in the input core, for diagnosis only | converges |
| slave nodesets and the 16 ladder taps at their nominal levels, 25 mV a segment below REFT | converges by true gmin stepping; 481 points |

Cause: not isolated. The likeliest reading, which the tries do not show directly, is that the iterations from the default starting guess put far more than the ladder's 25 mV across its short segments (0.69 um long), from which one draw does not recover; the taps' nominal levels keep the first iterations near the solution.

Fix: the bench gives the slaves and the taps their starting levels by .nodeset; the 10 Gohm node shunt stays. With them the other 19 samples and the three corners gave the same figures, to the printed digits, as without them (clones of commits 83669a6 and 434e40a). The figures of all 20 samples are in the README.

## bias_loop at fast with larger folders

With the folder try of front-end-mismatch-contributors.md (not kept) bias_loop's operating point at fast failed: dynamic and true gmin stepping and source stepping failed, the temperature limiting function received NaN in the self-heated core, and the transient operating point stopped with 'timestep too small'. tt and slow still converged. The bench has no starting levels, since an AC run needs no .ic. With the slaves' and the ladder taps' starting levels of frontend_dc the fast run converged with 73.8 degrees of least phase margin (`signoff sim signoff/slif.toml bias_loop --corner fast`, scratch clone). The landed bench has no starting levels, because its operating points converge without them.

## Starting levels and CPU time

ngspice pays for every nodeset node in each Newton step of the operating point, because it clears the node's row against every other node. The operating point of a mismatch sample took about 1,700 Newton steps at 0.22 s each with the slave latches' 42 nodes and the 16 taps as nodesets, against 0.03 s for a step of the sweep that follows, so the operating point took 395 of the run's 471 s of analysis (sample 1 at tt, ngspice -b on one thread, in a run folder written as signoff writes them).

The sweep reads the masters, which track with the clock held, and the slaves' states do not reach them. With the taps alone as nodesets the operating point of sample 1 took more steps (3,556) at 0.04 s each, 182 s in all, and every value that the bench writes came out within 1.2 nV of the run with the slaves' nodesets. With one node a slave and the taps the run took 393 s of CPU against 480 s with both.

Neither was kept, because with the clock receiver's 0.25 V swing and 1.67k drop (doc/notes/clock-receiver-swing.md) each lost one corner's operating point. With the taps alone the slow corner failed in the whole `.ci/run` of commit fe264c9 (dynamic and true gmin stepping, source stepping and the transient operating point all failed). With one node a slave the slow corner converged, with the figures that the taps alone had given there before the drop moved, and the fast corner failed. With both sides, mismatch sample 8 failed on that receiver.

## The clock buffer's held levels

Every run of this bench, converged or not, starts the same way: ngspice reports once that VBIC's temperature limiting function received NaN, 'singular matrix' warnings follow, most often first at the internal node of the 12.5 ohm ladder segment, dynamic gmin stepping fails, and true gmin stepping then converges or, in the runs above, fails with source stepping and the transient operating point after it. A self-heated npn13G2 at zero bias is enough to give it: one npn13G2 with every terminal grounded gives the message in an operating point of its own, and none with selft=0 (ngspice 45, scratch deck). The extracted core holds 256 such shorted dummies, and which device gave the message in the bench was not found. In a public copy of ngspice's source (DEVlimitlog, not checked against the installed build) the limiting function replaces the NaN by zero only the one time it shows the message, so the log cannot tell whether later steps met more. Which run failed moved with every change of the starting levels and of the clock receiver, which is what an iteration that depends on where it starts would do, but the tries do not isolate the mechanism.

The bench now also gives the clock buffer its levels for a clock held with CLKN high. For the receiver under the 1.67k drop they came from the cell's drops: the receiver's collectors at AVDD less 0.50 V and, on the side that conducts, 0.25 V lower; the driver's at AVDD and AVDD less 0.30 V; the emitters and the clock lines one Vbe of about 0.85 V below their bases (nine nodes, `clock_held_levels` in tools/gen_converter_benches.py). For the cascoded receiver (the note Clock buffer VCE margin) they are the clock_buffer bench's operating point at tt with CLKP low, rounded to 10 mV, which the slow and fast operating points match within 65 mV: the cascode bases and the loads' top as well, twelve nodes in all. The slave latches get no starting state.

With the 0.25 V receiver swing under the 1.67k drop, the three corners and the 20 samples all converged, each by true gmin stepping after the same NaN message and failed dynamic stepping (at slow, two later points of the sweep needed the same again), the slow corner, the fast corner and sample 8 among them, which had failed with the taps alone, with one node a slave, and with both sides. Every value that the post script prints equalled, to its printed digit, that of the run of the same cell with the taps alone (the slow corner and samples 1 to 6 on the 0.25 V swing before the drop moved to 1.67k, which does not reach the masters with the clock held). The 23 runs took 107.5 CPU minutes, 170 to 348 s each (ngspice -b on one thread, in run folders written as signoff writes them), against 174.6 CPU minutes with both sides of every slave and the taps in the CI run of commit 7a28289 and 94.4 with the taps alone in that of commit fe264c9. In the whole `.ci/run` of commit aea8c20 all 23 runs converged with the same figures, in 83.6 CPU minutes by its sampler, on a machine that ran the converter decks 1.27 times faster than the one of the run of fe264c9.

Over 100 samples drawn with another seed (`make mismatch_long`, doc/notes/mismatch-long.md), with these starting levels, one operating point still failed: sample 77's went through dynamic and true gmin stepping, source stepping and the transient operating point, each failing, after the same NaN message. So the held levels make the 23 runs of CI converge, but they do not make every draw converge, and the cause is still not isolated.

The same deck on the merged core of the model's cells converged at tt in 63 s of CPU, with a peak INL of 0.2004 LSB and an LSB of 12.5254 mV against 0.2003 LSB and 12.5267 mV on the unit-by-unit core.

## Started at a balanced input

With the folders, the overrange quads and the span's reference and sink in units, sample 6 of a 20-sample run at tt (`signoff sim signoff/slif.toml frontend_dc --corner tt --samples 20`, before the cascoded clock receiver landed) lost its operating point at -0.6 V again. Dynamic and true gmin stepping, source stepping and the transient operating point each failed, and ngspice named xbias.xqr1d.

Two reruns of that sample's run folder, ngspice -b on one thread, separate the causes.

| rerun of sample 6 | NaN message | operating point |
| --- | --- | --- |
| the 258 shorted dummies given selft=0, every other line as before | still shown | failed at -0.6 V, as before |
| the sweep started at a balanced input (0 V) | shown | converged by true gmin stepping |

The NaN message therefore does not come from the dummies alone. At the zero starting state every self-heated npn carries no current, and the message appears once, at the first iteration. The dummies are kept as drawn.

Cause: at -0.6 V every gain stage, folder and quad is driven hard to one side, and gmin stepping from the zero start must find that state with many devices near cut-off. At a balanced input the stages share their currents, as in the starting levels of the taps and the clock buffer.

Fix: the bench sweeps a path from a balanced input down to -0.6 V and then up to +0.6 V on the same 2.5 mV grid, and the post script reads the rising pass only, so the operating point is found at 0 V. The sweep adds 240 points, each of a few Newton steps, and no second operating point. On sample 1 of the same set the rerun gave every printed figure of the original sweep to its last digit (DNL 0.3291 LSB, INL 0.3956 LSB, no OVR error), and sample 6 gave 0.3122 LSB and 0.4011 LSB with no OVR error in 141 s of CPU.
