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

Neither was kept, because with the clock receiver's 0.25 V swing and 1.67k drop (doc/notes/clock-receiver-swing.md) each lost one corner's operating point. With the taps alone the slow corner failed in the whole `.ci/run` of commit fe264c9 (dynamic and true gmin stepping, source stepping and the transient operating point all failed). With one node a slave the slow corner converged, with the figures that the taps alone had given there before the drop moved, and the fast corner failed. With both sides, as landed, mismatch sample 8 failed on that receiver, which was then put back to the landed one. The bench keeps both sides of every slave and the taps, which converge in every run with the landed receiver.
