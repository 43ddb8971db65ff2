# Stopped-clock bench: DC sweep through latch bifurcations

The first clock_stopped bench swept both clock pins over 1.45, 1.6 and 1.75 V as a nested DC sweep of the whole converter. At tt and fast some of the nine operating points did not converge ('Transient op failed', 'timestep too small'), which voided the runs; at slow all nine converged (1.37 V of VCE at most).

Likely cause, not isolated in the DC sweep itself: each point starts from the last one, and between points the comparators change between tracking and holding. A latch that changes over has a metastable solution beside its two stable ones, and a DC continuation has no time in which to leave it.

First fix: the nine states are held in turn for 80 ns each in one transient, with every slave latch held in a stable state for the operating point by .ic, as in the converter benches. With 1 ns moves between states the tt run still stopped, at 161 ns with 'timestep too small' at the VBH reference's collector diode (xbias.xqr1d), as CLKP rose to CLKN's level. The saved points before the stop show every master latch's tail node (ml) falling by 0.14 V within 0.1 ns, all 21 together: with the pins equal, each master's tail current is split between tracking and latching and the latches regenerate at once.

Second fix: the pins move in 50 ps, the clock's own edge time, which the converter benches pass through at every cycle. The tt transient then runs to its end, 720 ns, in 5.6 minutes (scratch copy of the bench with 50 ps moves, without the VCE lines). VBH is 1.13975 V in all nine states to the printed digits.

## Still open at fast

With 50 ps moves (commit 83669a6, `signoff sim signoff/slif.toml clock_stopped --corner tt,slow,fast`, extracted input core) tt and slow run to their end: 1.440 and 1.498 V of VCE at most, and VBH within 0.001 mV of its running value in every state. At fast the run stops with 'timestep too small' at 160.14 ns, at the VBH reference (xbias.xqr1d), just after the move from CLKP = 1.6 V to both pins at 1.75 V. Over the last 0.1 ns before the stop VBH falls by 4 mV and every master's tail node falls by 0.13 V.

| try at fast (scratch copies, the first two run to 250 ns) | result |
| --- | --- |
| the state with both pins at 1.75 V entered from CLKN = 1.6 V by raising CLKN, not CLKP | stops at 160.14 ns, at the VBH reference (xbias.xqr1) |
| the sparse solver in place of KLU | stops at 160.14 ns, at xbias.xqr1d, after 34 CPU minutes against about 6 with KLU |
| the input held at the middle of code 32 (+6.25 mV) in place of 0 V, so that no fine comparator sits exactly at its threshold (`signoff sim signoff/slif.toml clock_stopped --corner fast` on a scratch copy of commit bfd0711, extracted core) | stops at 160.144 ns, at xbias.xqr1d; highest VCE until then 1.429 V |
| on the folder try's netlist (front-end-mismatch-contributors.md, not kept), a 0.25 pF MIM capacitor on the reference's collector node (xbias.cr1), which has 20 fF | stops at 160.144 ns, at xbias.xqr1 |
| on the same netlist, 4 pF of VBH decoupling in place of 2 pF | stops at 160.144 ns, at xbias.xqr1d |

Open: the cause of the stop at fast has not been found after these five tries, so both rows stay pending with the tt and slow figures. Every try stops at 160.144 ns to the printed digit, 44 ps after the move ends, although the last two change the time constants at the reference by a factor of ten and two, so the stop is not set by the bias loop's own dynamics. A fine comparator held exactly at its threshold is ruled out as the cause. A circuit change that has not been tried is a deliberate offset in the clock receiver, as in fail-safe line receivers, so that equal pins read as CLKP low and no comparator is left half clocked.
