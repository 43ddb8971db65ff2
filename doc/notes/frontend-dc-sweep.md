# frontend_dc's sweep: a coarser unread pass, tried and not kept

frontend_dc sweeps the differential input from a balanced input down to -0.6 V and records the pass back up to +0.6 V, by 2.5 mV throughout: 721 points, 240 of them on the pass down and 120 beyond +/-0.45 V. The pass down is there for the operating point: from the zero starting state it converges at a balanced input in draws where it failed at -0.6 V, with every stage driven hard to one side (doc/notes/frontend-dc-operating-point.md), and the sweep then carries that solution to -0.6 V. Nothing reads the pass down. On the pass up the post script reads the transition levels within +/-0.44 V and, beyond +/-0.45 V, only the code and OVR at -0.6 and +0.6 V.

## The try

The swept source was mapped onto the input piece by piece, so that the pass down and the pass up beyond +/-0.45 V stepped by 10 mV and the read part kept its 2.5 mV grid: 451 points, with every overrange point on the grid. Both sets below are `signoff sim signoff/slif.toml frontend_dc -j 5` runs at the three corners and on CI's 20 fixed-seed samples at tt, of commit 83b864b's deck (in a worktree of that commit with the same build) and of the changed deck, side by side on the 8 cores.

- In the 22 runs that ran to their end on both decks every transition level at the masters and at the ring taps moved by 1.1e-7 LSB or less, and every printed figure (DNL, INL, the decoded codes, OVR) was the same to its printed digit.
- Sample 11 lost its run on the changed deck. Its operating point converged as before, and at the sweep's 12th point (vpath = 0.0275 V, an input of -0.11 V on the 10 mV pass down) Newton did not converge from the point before; dynamic and true gmin stepping, source stepping and the transient operating point then failed in turn (ngspice: 'Timestep too small ... trouble with xslif.xbias.xqr1d'), which voids the sample. On the 2.5 mV deck the same sample converges at every point.
- The nominal run at tt and samples 8 and 17 fell back on true gmin stepping at one point of the changed sweep each, where the 2.5 mV sweep falls back at none; each fallback costs about an operating point.

The operating point takes most of each run (doc/notes/frontend-dc-operating-point.md), so two thirds of the points would have saved much less than a third of the run, and one lost sample fails CI's mismatch rows. The deck keeps its 2.5 mV throughout. A pass down at 5 mV, or coarse steps only beyond +/-0.45 V on the pass up, were not tried.

## SLIF8

frontend8_dc sweeps to +/-0.8 V by 1 mV: 2,401 points, 800 of them on the pass down and 700 beyond +/-0.45 V. With the same mapping at 10 mV its nominal run at tt fell back on gmin stepping at 4 points of the sweep, where the 1 mV sweep falls back at none, and had taken 7.4 CPU minutes, against 3.9 for the deck as it was, when it was stopped; with 5 mV it fell back at 6 and had taken 8.7 (`signoff sim signoff/slif8.toml frontend8_dc`, beside 10 to 17 other runs). SLIF8's decks keep the 1 mV sweep throughout.
