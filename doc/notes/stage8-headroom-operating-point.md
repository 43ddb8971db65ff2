# stage8_headroom's operating point at 2.3 V and 85 C

stage8_headroom stopped at slow with its temperature at 85 C ('Transient op failed, timestep too small' after gmin and source stepping), after the combiners' tails went to 225 uA and the ladder to 3 mA. The same deck passed at tt, slow and fast at their own temperatures. Cause: the bench started from ngspice's default first guess with only the slave latches held, where frontend8_dc starts from the ladder taps' nominal levels and the clock buffer's held levels, the starting state that the whole front end needs.

Fix: the bench sets the same .nodeset lines as frontend8_dc and a 10 Gohm shunt on every node, and its operating point then converges at 2.3 V and 85 C, where the inputs keep 0.402 V.

The sweep's steps were then widened from 5 to 10 mV to shorten the run in CI. In the CI run of commit 6a023ec the run at fast fell back on gmin stepping at every point of the sweep and was still running after 25 minutes, against about 1.5 minutes with 5 mV steps, so that CI run was stopped and the steps are 5 mV again.

## The sweep at tt

In the whole `.ci/run` of commit a8264c2 stage8_headroom took 19.7 CPU minutes at tt against 5.6 at slow, 1.5 at fast and 2.8 at 2.3 V and 85 C. A `signoff sim` of the bench at tt on commit 83b864b (same deck) gave the cause: its log holds 29 completed true gmin steppings, one for the operating point at -0.44 V and 28 at points of the 5 mV sweep where Newton's 50 iterations from the point before did not converge; each fallback costs about what an operating point does. The slow run had 3 (the operating point and 2 points), and the runs at 85 C and at fast only the operating point's. The deck at tt took 23.0 CPU minutes there, beside 12 to 15 other simulator runs on the 8 cores.

| try, copies of that run folder at tt unless named | fallbacks to true gmin stepping, the operating point's included | CPU minutes | figures |
| --- | --- | --- | --- |
| the bench as it was (5 mV) | 29 | 23.0 | |
| itl2 = 200 | 5 after 7.8 minutes, still running | stopped | |
| itl2 = 500 | 3 after 11.6 minutes, still running | stopped | |
| 2.5 mV steps | 1 (the operating point) | 1.6, beside 10 to 14 other runs | every printed figure within 5 uV |
| 2.5 mV steps, at slow (a `signoff sim` of the whole bench) | 4 completed, a fifth running | stopped by signoff at 30 minutes of wall time, about 15 CPU minutes beside 14 other runs, against 6.3 for the 5 mV deck | none |
| 5 mV, with a 1 Gohm shunt on every node (rshunt = 1e9) in place of 10 Gohm | 4 | 3.6 | every figure within 0.36 mV of the deck as it was |
| the same at slow | 3 | 7.9, against 6.3 | within 0.42 mV |
| the same at fast | 1 | 3.2, against about 1.9 (half of a `signoff sim` of fast and fast at 85 C, 3.7) | within 0.29 mV |
| the same at 2.3 V and 85 C | 1 | 3.4, against about 1.5 (a `signoff sim` of slow and slow at 85 C took 7.8 in all) | within 0.37 mV |

A larger itl2 makes each failing point iterate up to that many times before it falls back, as in frontend_dc (doc/notes/operating-point-draws.md), and it still falls back, so it was not kept. At 2.5 mV every point at tt converges from the one before it, but at slow the same step fell back at three points or more and took longer than the 5 mV deck, which falls back at two, so which points fail is not a matter of the step alone, and the step stays 5 mV. The warnings before each fallback name the internal node of stage 14's emitter resistor (n.xcore.xrea2_14.nr1#i1) and its tail's emitter (xcore.eta14), and at tt also tail 23's and sink 0's emitters, nodes that the off halves of the stages leave with little conductance; why Newton fails there at 27 C and not at 85 C is not found.

The bench now has a 1 Gohm shunt on every node (rshunt = 1e9), which gives those nodes ten times the conductance of the 10 Gohm one. At tt its sweep falls back at 3 points in place of 28, and the four runs took 18.1 CPU minutes in all against 32.7 for the 5 mV deck as it was, each measured beside 10 to 17 other runs on the 8 cores, so the per-corner figures carry that load. The shunt draws at most 3 nA a node. Every figure moves by 0.42 mV or less: the least input VCE by -0.16 to -0.19 mV at each point, so that 2.3 V and 85 C gives 0.4018 V against 0.4020 V, and the highest VCE by -0.19 to +0.18 mV. The figures in the table are from ngspice runs of copies of the run folders that `signoff sim` wrote on commit 83b864b, with only the option changed.
