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

## Holds cut to 60 ns

The stopped-clock bench once held each state for 80 ns. A run of it at tt and slow (ngspice -b, one thread, on run folders built from signoff's deck, extracted input core with its parallel units merged) wrote out VBH and every comparator's latch outputs (mn, mp, sn, sp). After every move VBH jumps by about 5 mV and returns with a time constant of about 6 ns, and it is back within 1 uV of its final value by 38 ns at tt and 45 ns at slow. Every latch is within 1 mV by 3 ns. The holds are now 60 ns, a third more than the slowest settling, and each state is still read 0.5 ns before the next move. A VBH error of 1 uV is the figure's last printed digit.

| figure | corner | 80 ns holds (720 ns) | 60 ns holds (540 ns) |
| --- | --- | --- | --- |
| vce_max_v | tt | 1.440423 V | 1.440423 V |
| vce_max_v | slow | 1.497744 V (`signoff sim`) | 1.497744 V |
| vbh_deviation_mv | tt, slow | 0.000, 0.001 mV | 0.000, 0.001 mV |
| fast | | stops at 160.144 ns, at xbias.xqr1d | stops at 120.144 ns, at xbias.xqr1d |
| analysis time at tt, of which transient | | 75.6 s, 23.0 s | 73.0 s, 19.1 s |

Both benches stop at fast 44 ps after the move to both pins at 1.75 V, which now comes 40 ns earlier. The two tt runs went side by side (ngspice -b, one thread, `rusage all`). The operating point takes about 53 s of true gmin stepping whatever the holds, so cutting a quarter of the transient's length saves 17 % of the transient and 4 % of the run.

## With a smaller receiver swing

The clock driver's 1.4977 V at slow (review finding R32) comes from the receiver's swing, and a 0.25 V swing in place of 0.35 V took the figure to 1.3892 V at tt and 1.4359 V at slow, with vbh_deviation_mv at 0.000 and 0.001 mV as before (see the note on the clock driver's VCE as the clock stops). `signoff sim signoff/slif.toml clock_stopped`, run on this copy at tt and at slow, printed the same figures. The change was not kept. With it the fast run fails at its operating point in the 60 ns and the 80 ns bench, the 80 ns tt run stops at 160.144 ns at xbias.xqr1d, and bias_loop's operating points fail at tt.

Swings of 0.27 and 0.3 V, a capacitor from each driver collector to the driver's emitters, and the ladder taps given as a nodeset each stopped another corner (that note lists them). The stop has moved with every small change to the clock buffer and to the holds, which fits the open reading that it comes from every latch regenerating at once with the pins equal, not from any one device. The fail-safe offset in the receiver has still not been tried.
