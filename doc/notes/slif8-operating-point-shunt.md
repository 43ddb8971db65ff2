# SLIF8's converter operating point with the second sizing

## Failure

With the second attempt at SLIF8's matching budget (combiners of 250 ohm with 250 uA tails, the ring's segments 2.5 um wide for 160 ohm, doc/slif8-budget.md), `signoff sim signoff/slif8.toml converter8_short --corner tt` lost its operating point. Dynamic gmin stepping failed at a singular matrix (n.xslif.xt11.xrln.nr1#i1, a folder load's internal node), true gmin stepping failed, source stepping failed, and the transient operating point stopped with 'timestep too small' at xbias.xqr1d. frontend8_dc, whose sweep starts from a balanced input, converged on the same cells at tt.

Cause: not found. Both new cells were in the deck at once, and no run put one of them back to see which one the operating point fails on.

## What was tried

Each row is a copy of that run folder with its transient cut to 2 ps, so that it runs the operating point alone, ngspice -b on one thread, timed by `/usr/bin/time` (user time) beside 8 to 12 other simulator runs on the 8 cores.

| copy | operating point | CPU |
| --- | --- | --- |
| as the deck was | failed, as above | |
| `itl2=500` (as clock_stopped holds) | true gmin stepping completes | 406.9 s |
| `rshunt=1e12` (1 Tohm on every node, as converter_overload holds) | true gmin stepping completes | 80.8 s |
| both | true gmin stepping completes | 391.3 s |

## Fix

SLIF8's converter decks (converter8_short, converter8_fast and the segments and whole runs of the long sine and ramp) hold the 1 Tohm shunt, written by tools/gen_converter_benches.py with its reason (SHUNT8_NOTES). It draws 1 pA a volt at a node. With it, converter8_short at tt (`signoff sim` on the tree that adds the shunt) gave 6.811 bits, the third harmonic at -43.11 dBc, 104.66 mW and a highest VCE of 1.408 V at xslif.xcore.xqb2_35_0, against 6.765 bits, -43.16 dBc and 103.9 mW for the first sizing without the shunt. The shunt and the cells were not separated by a run, because the new cells do not reach an operating point without it. The other corners of these decks run in the long records, which have not run on these cells.

comparator8's own bench lost its operating point at tt in the same way once its inputs were moved to 0.5 V under AVDD, where the second sizing's combiners hold the ring taps (singular matrix at xbias.irl after every stepping method). There `itl2=500` converges and gives the delay, current and VCE that the inputs 0.45 V under AVDD gave (0.66910 ns, 0.35096 mA, 1.18420 V at tt). The 1 Tohm shunt converged too, but into another latch state: 0.6424 ns and 1.1709 V at tt, because the first decision after the operating point starts from the latch state that the operating point left: the comparator's CMOS output OUT and the other comparators' outputs start at 0 V with the shunt and at 1.2 V with itl2 = 500 (the two runs' initial transient solutions, every other setting the same). The bench keeps itl2 = 500. At slow the itl2 run reads 0.7507 ns against 0.7105 ns without it, and there too OUT starts at 1.14 V with itl2 and at 0 V without; every later decision is the same to 0.01 ps, so the bench's delay figure is that first decision's.
