# Clock driver VCE as the clock stops

The clock buffer's receiver pair (xqr1, xqr2) hangs its 300 uA loads from a shared 1.62k drop below AVDD and drives the driver pair (xqd1, xqd2), whose emitters (de) sit one Vbe below the higher receiver output. The clock_stopped bench reaches 1.4977 V of VCE at the slow corner on xslif.xclock.xqd1 (collector dn, emitter de), 2 mV under the specification's breakdown limit. The peak comes 28 ps after CLKP has risen from 1.45 to 1.6 V with CLKN at 1.6 V, so as the clock stops at its common mode (320.078 ns with 80 ns holds, 240.078 ns with 60 ns holds). The same device sets the figure at tt (1.4404 V, as CLKP rises to CLKN at 1.75 V), and its partner xqd2 is second at slow (1.4652 V, as both pins fall to 1.45 V).

## Cause

With xqd1 off, its collector sits at AVDD and its VCE is the shared drop plus its own Vbe, 1.367 V at slow before the move. When CLKP reaches CLKN, the receiver output rn is pulled down to its balanced level (half the 0.35 V swing below the top) within about 60 ps, and the driver's emitters follow it. The other output rp rises only through its 1.15k load, and dn starts to fall only once xqd1 conducts. For about 30 ps the emitters are at the balanced level while dn is still at AVDD, which adds most of half the receiver swing to the static 1.37 V.

The supply drops out of this sum, because dn, the drop and the receiver outputs all hang from AVDD and the drop is set by IREF. What is left is the drop, a Vbe and half the swing, and the Vbe is highest at the slow corner's -20 C with the hbt_wcs models. In a running clock the receiver passes its balanced level on the way to the far one, so the clock_buffer bench sees only 1.453 V at slow.

## Fix tried, not kept

Smaller receiver loads take the half swing down. With 0.82k (rppd w=1u l=2.90u, a 0.25 V swing at 300 uA, which still switches the 400 uA driver to within 0.1 % at 85 C) the stopped-clock figure met the 1.47 V target at tt and slow. The cell was put back as it was, because the same change made two operating points fail that converge today.

Every figure below is from ngspice -b, one thread, on run folders built from signoff's deck for the bench and corner, with the extracted input core with its parallel units merged. clock_stopped is the bench with 60 ns holds (see the note on the stopped-clock sweep), and `signoff sim` printed the same tt and slow figures for it with the 0.25 V swing.

| figure | corner | 0.35 V swing (kept) | 0.25 V swing (tried) |
| --- | --- | --- | --- |
| clock_stopped vce_max_v | tt | 1.4404 V (xqd1) | 1.3892 V (xqd1) |
| clock_stopped vce_max_v | slow | 1.4977 V (xqd1) | 1.4359 V (xqd1) |
| clock_stopped vce_max_v | fast | 1.4288 V until the stop at 120.144 ns | no figure: the operating point fails |
| clock_stopped vbh_deviation_mv | tt, slow | 0.000, 0.001 mV | 0.000, 0.001 mV |
| bias_loop phase_margin_deg | tt | 76.49 deg | no figure: all four ac operating points fail |
| bias_loop phase_margin_deg | slow, fast | not run here | 79.29, 73.36 deg |
| clock_buffer vce_max_v | tt at 27, -20 and 85 C | 1.4056, 1.4523, 1.3451 V | 1.3584, 1.3999, 1.3058 V |
| clock_buffer vce_max_v | slow at -20 and 85 C | 1.4530, 1.3632 V | 1.4019, 1.3145 V |
| clock_buffer vce_max_v | fast at -20 and 85 C | 1.4454, 1.3404 V | 1.4387, 1.2995 V |
| comparator vce_max_v | tt, slow, fast | 1.4059, 1.4545, 1.3676 V | 1.3583, 1.4016, 1.3677 V |
| comparator delay_ns | tt, slow, fast | 0.643, 0.722, 0.589 ns | 0.642, 0.763, 0.589 ns |
| comparator errors | tt, slow, fast | 0 | 0 |

With the 0.25 V swing no other npn in clock_stopped rose past 1.31 V, and in powerup every figure moved by 13 uV at most. The comparator's delay at slow is set by the first sampling edge after the start, which begins from another state, and the six later edges were within 1 ps of before. In clock_buffer the clock line swings, the DCLK delay and duty, the DCLK levels, the level-shift gate and the AVDD current moved by less than 1 % at every point.

Other tries, each in clock_stopped with 60 ns holds unless stated:

| change | tt | slow | fast |
| --- | --- | --- | --- |
| 0.27 V swing (l=3.20u) | stops at 120.142 ns | 1.4455 V | runs to its end, 1.4295 V on the overrange preamp tails |
| 0.3 V swing (l=3.56u) | stops at 120.261 ns | 1.4627 V (80 ns holds) | stops at 120.149 ns |
| 0.3 V swing, bias_loop | 76.49 deg | not run | not run |
| 40 fF MIM from dn and dp to de, 0.35 V swing | not run | stops at 120.306 ns | not run |
| 0.25 V swing with the ladder taps as a nodeset | stops at 120.271 ns | 1.4359 V | reaches 240.152 ns, driver 1.3233 V, any npn 1.4285 V |

Every change to the clock buffer moved the stop of review finding R29 to another corner, or turned it into a failed operating point, so none of them can land while that stop is open. The stop and R32 have one root: with the pins equal the receiver sits balanced, every comparator is half clocked, and the driver's emitters sit at the balanced level. A receiver that reads equal pins as one phase (the fail-safe offset that R29 proposes) would remove both, but it must be placed so that it does not lower the receiver's emitters, which already carry most of the receiver's VCE budget at 2.7 V and -20 C. It was not tried then; the tries below include it. R32 stays open at 1.4977 V.

## Second round of tries, not kept

A second round started from the 0.25 V swing (0.82k, rppd w=1u l=2.90u). Giving bias_loop's deck a stable state for every slave latch and the ladder taps' nominal levels as a .nodeset, as frontend_dc has, made all its operating points converge again, with 76.49, 79.29 and 73.36 deg at tt, slow and fast, the same as before. With that swing, `signoff sim` gave every one of these figures at tt, slow and fast on a copy of the project (commit 0ae61cb with the change):

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| clock_stopped vce_max_v | 1.38917 V | 1.43588 V | no figure, the operating point fails |
| clock_buffer vce_max_v at -20 C / 85 C | 1.39985 / 1.30580 V | 1.40172 / 1.31455 V | 1.46066 / 1.40021 V |
| comparator delay_ns | 0.64209 | 0.76250 | 0.58871 |
| powerup vce_max_v | 1.36523 V | 1.44418 V | 1.42537 V |

At fast and 85 C the clock_buffer figure is the bench's own copy of the VBH follower, and at fast and -20 C the receiver pair, up from 1.454 V. The converter benches and frontend_dc were not run with this swing.

Nearby loads show that the stopped-clock runs sit on the edge of review finding R29's stop. In clock_stopped, with 60 ns holds:

| receiver loads (estimated swing at 300 uA) | tt | fast |
| --- | --- | --- |
| l=2.75u (0.234 V) | stops at 120.145 ns | runs to its end, 1.43283 V |
| l=2.82u (0.239 V) | stops at 120.144 ns | stops at 120.152 ns |
| l=2.86u, 2.88u, 2.92u, 2.93u (0.243 to 0.248 V) | stops at 120.144 to 120.272 ns | not run |
| l=2.90u (0.246 V) | runs to its end, 1.38917 V | the operating point fails |
| l=2.97u (0.251 V) | stops at 120.143 ns | runs to its end, 1.42952 V |
| l=3.05u (0.258 V) | stops at 120.143 ns | stops at 240.152 ns |
| l=2.90u with the clock buffer's parked levels as a .nodeset | stops at 120.271 ns | stops at 240.152 ns |

Every stop is at the VBH reference or its follower (xbias.xqr1d, xbias.xqr1 or xbias.xqf1), within 0.26 ns of a move into a state with both pins equal. A few millivolts of swing decide which corner runs through, and no load runs through at all three. The 0.25 V swing was not landed, because its tt run passes at that one length only and would be expected to stop again after any small change to the converter, and its fast run loses the partial figure that the 0.35 V swing gives.

Three more changes were screened on a short deck, the clock_buffer bench with its 21 comparator loads driven through the nine stopped-clock states with 10 ns holds and 50 ps moves. At slow it gives 1.5001 V for the 0.35 V swing and 1.4411 V for 0.25 V, against 1.4977 and 1.4359 V in clock_stopped.

| change | highest driver VCE at slow | result |
| --- | --- | --- |
| xqr2 Nx=8, so that equal pins read as CLKP low (a fail-safe offset) | 1.549 V | a 0.15 V step of CLKP from CLKN's level now switches the receiver fully, and rn undershoots while the larger rp node rises slowly |
| the same with xqr1 Nx=1 | 1.574 V | as above |
| 0.3 pF or 0.5 pF MIM from de to VSS | 1.59 V | the driver, a follower into the capacitor, rings in the balanced states |
| 450 uA receiver with 0.78k loads, the same 0.35 V swing | 1.504 V | a faster receiver does not help, because the peak is the half swing |

The fail-safe offset by an area ratio makes the driver's peak worse, so the offset must come from elsewhere, and R32 waits for R29 as before.
