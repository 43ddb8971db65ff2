# INL over the mismatch set

With the transition levels taken at the comparators' masters, all 20 fixed-seed mismatch samples of frontend_dc converge at tt, and 19 of them hold the INL row. Sample 2 reaches 0.69 LSB against 0.6 (`signoff sim signoff/slif.toml frontend_dc --corner tt --samples 20`, schematic, preamp with four units a side). The systematic INL without mismatch is 0.21 LSB at tt, 0.28 LSB at slow and 0.46 LSB at fast, and the DNL over the set is 0.25 to 0.42 LSB.

Cause: mismatch changes the INL by about 0.12 LSB rms over the levels of a sample, and by up to 0.53 LSB at one level. The comparators shift the edge transitions 1 and 63 most (0.095 LSB rms over the 20 samples, against a median of 0.062 LSB), because the fine signals are slowest there, and the endpoint line through those two levels tilts every other level. In sample 2 the comparators move transition 1 by 0.20 LSB, and the INL at transition 17 rises from 0.38 LSB at the ring taps to 0.69 LSB at the masters.

## Contributors

Each group below was simulated with mismatch on in that group alone (mm_ok=0 on the kit's instances of every other device), at tt, for seeds 1 to 5 (4 for the groups marked). The change of INL is taken against the nominal run, level by level, and its sigma is the rms over the levels and the seeds.

| group | devices | INL change sigma (LSB) | largest INL change (LSB) | DNL change sigma (LSB) |
| --- | --- | --- | --- | --- |
| folders | 4 x (4 pairs of 4 units a side, dummy, Nx=1 tails, rppd loads) | 0.089 | 0.21 | 0.025 |
| gain-stage input pairs (4 seeds) | 3,072 Nx=1 units | 0.050 | 0.17 | 0.019 |
| comparator preamp | 4 units a side, rppd loads and tail | 0.049 | 0.17 | 0.063 |
| comparator master, slave and level shift | | 0.041 | 0.19 | 0.049 |
| gain-stage tails, cascodes, loads and ladder sink (4 seeds) | | 0.022 | 0.09 | 0.013 |
| bias, coarse channel and clock buffer (4 seeds) | | 0.018 | 0.06 | 0.008 |
| ladder (4 seeds) | 16 rppd segments | 0.010 | 0.02 | 0.003 |
| interpolation ring | 32 segments and 32 series resistors | 0.007 | 0.04 | 0.008 |
| every device, 20 samples | | 0.117 | 0.53 | 0.095 |

The groups add in quadrature to about 0.12 LSB, close to the full set. The folders are the largest part, then the gain-stage input pairs and the two halves of the comparator, which together give about 0.064 LSB.

## What was changed and what is left

The comparator preamp now has four separate units a side, which halved the comparators' share (see the note on comparator offsets). A preamp of eight units a side would take the comparators from about 0.064 to about 0.053 LSB, and the whole from 0.117 to about 0.112 LSB, while doubling the preamp's load on the ring again, so it was not done. The preamp's gain cannot rise either, because its 0.15 V drop at full switching already sets the master's headroom at 2.3 V.

The INL row over the mismatch set is therefore left open. Closing it with margin needs the folders' share cut, for example more units a side and larger tails and loads, and the gain-stage input pairs are next. Those cells were not changed here.

## Try: eight units a side in the folder pairs (not kept)

A scratch clone of commit de274c4 with eight Nx=1 units a side in every folder pair, in place of four, ran `signoff sim signoff/slif.toml frontend_dc --corner tt` on the extracted core (20 samples). Every sample converged. The peak INL over the set fell from 0.61 to 0.58 LSB (sample 18; the others 0.29 to 0.51) and the peak DNL was 0.41 LSB, so the INL row would pass, but without much margin. Sample 9 then set OVR wrong at -410 mV: its CLO threshold sat at -410.9 mV, so the overrange test point 10 mV beyond full scale is inside the overrange channel's own offset spread. Because the netlist changed, every seed drew other values, and the two sets are not sample-for-sample comparable.

Not kept: the change doubles the folders' input load on the gain stages, and the whole-converter, bandwidth and ring rows were not rerun with it. It shows that the folder pairs are worth widening, and that the overrange quads need more margin (or a test point further out, which the overrange row's eight points do not allow) before any change that redraws the mismatch set.

## Try: the folders sized against their own parts (not kept)

The kit's mismatch model draws about 2.6 mV of Vbe sigma for every npn13G2 instance, whatever its Nx (a scratch run of 100 devices at 1.2 uA; 2.9 mV at 100 uA), and about 0.5 % for a 1 um wide rppd of 13 um against 0.25 % for one of twice the width and length. By hand estimate with those figures the folder's share splits into four parts at the stage output: the pairs' Vbe about 1.8 mV, the tails about 1.7 mV, the 1.6k loads 1.1 mV and the degeneration 0.3 mV. The tails count because at each crossing the saturated pairs and the dummy must cancel, so every other tail's error moves it. The eight-unit try above cut only the first part.

A scratch clone of commit bfd0711 gave each folder eight units a side in its pairs, four units over one 2 um wide resistor in each tail, 4 um wide loads and 4 um wide degeneration, all at the former values. Because the first frontend_dc run of it set OVR wrong at +390 mV in sample 13 (overrange-beyond-full-scale.md), the overrange quads also got 24 units a transistor and the VBH reference resistor twice its width, and the bias mirror's PMOS got junction areas. frontend_dc over the 20 samples (`signoff sim signoff/slif.toml frontend_dc --corner tt`, extracted core) then gave these figures.

| figure over the 20 samples | bfd0711 | the try |
| --- | --- | --- |
| peak INL, worst sample | 0.61 LSB (sample 19) | 0.50 LSB (sample 19) |
| peak INL, mean and sigma of the samples | 0.43 and 0.097 LSB | 0.39 and 0.065 LSB |
| peak DNL, worst sample | 0.46 LSB (sample 8) | 0.38 LSB (sample 10) |
| ovr_errors | 0 | 0 |

The input core and the bias come before the folders in the netlist, so their draws were the same in both sets, and the gain-stage offset sigma was unchanged (0.889 mV over 30 samples). Without mismatch the try gave 0.11, 0.19 and 0.32 LSB of DNL and 0.20, 0.30 and 0.46 LSB of INL at tt, slow and fast. folder_knee gave the same linearity and knee as before (5.8, 9.7 and 3.9 %, 63, 60 and 66 mV), stage_headroom, ladder_dynamic, powerup, gain_offset and clock_stopped at tt and slow the same figures as before to the printed digits or within 0.01, and clock_stopped at fast the same stop at 160.14 ns.

Two of the six whole-converter runs failed with it, so it was not kept:

| run (one `signoff sim` a bench and corner) | result |
| --- | --- |
| bias_loop at fast | operating point failed (gmin and source stepping, then the transient operating point); with starting levels for the slaves and the ladder taps it converged, 73.8 degrees |
| converter_sine at tt | operating point failed the same way, and again with the ladder taps' starting levels added to the slaves' .ic; with the 10 Gohm node shunt of frontend_dc and gain_offset (rshunt=1e10) as well, it converged by true gmin stepping and ran to its end: ENOB 5.92 against 5.66, 1.402 V of VCE, 48.6 mW |
| converter_sine at fast | stopped with 'timestep too small' at 567.7 ns, 0.17 ns after a sampling edge, at the VBH reference's collector diode (xbias.xqr1d), where the stopped-clock bench also stops |
| converter_sine at slow | ran to its end: ENOB 5.70 against 5.79, 1.450 V of VCE, 40.2 mW |
| converter_ramp at tt, slow and fast | ran to their end: no missing code, 1.40, 1.45 and 1.43 V of VCE |
| frontend_ac | 0.39, 0.35 and 0.43 GHz against 0.47, 0.42 and 0.53 GHz, and a coarse lead of 391, 427 and 362 ps against 289, 316 and 268 ps, from the pairs' doubled collectors and bases (frontend-bandwidth.md) |

Open: the sizes show that the folders' share can be cut far enough for margin, but the whole converter must first run with them. The tt operating point converges with the node shunt, so the stop of the fast sine at the VBH reference's collector diode is the fault left to clear, the same device at which the stopped-clock bench stops at fast, and the bandwidth cost wants the pairs' units kept as low as the INL allows (the tails and loads cost no signal-path capacitance).

## Landed: the folders sized against their own parts

The folders now have the sizes of the second try, redrawn so that every current stays where it was:

| part of each folder | before | now |
| --- | --- | --- |
| pairs | 4 Nx=1 units a side | 8 Nx=1 units a side |
| degeneration, 400 ohm a side | w = 2 um | w = 4 um |
| tails, 125 uA each, and the dummy's tail | one Nx=1 over 2.8k, w = 1 um | four Nx=1 units over one 3.1k, w = 2 um |
| loads, 1.6k | w = 2 um | w = 4 um |

The tail resistor is longer than the single unit's, because four units at a quarter of the current each give up 36 mV of Vbe. At 27 C the tail then draws 124.6 uA against 122.7 uA for the single unit on the same VBH, from a deck of the two alone. The same change set the overrange quads to 24 units a transistor, the VBH reference and the ladder sink to units (overrange-beyond-full-scale.md), the coarse delay capacitors (frontend-bandwidth.md), the fitted ring (ring-delay-series-fit.md) and the cascoded clock receiver (clock-driver-margin.md). Every one of them redraws the fixed-seed set from its first device on, so the set is new and is not comparable sample for sample with any earlier one.

frontend_dc over CI's 20 samples at tt gave the figures below, from the whole `.ci/run` of the landed tree on a clean clone (commit 067fe95, CI runs and run-time levers, CI with the redraw), on the extracted core unit by unit with the other cells as schematics. Every one of the 23 runs converged.

| figure over the 20 samples | before (CI run of commit aea8c20) | now |
| --- | --- | --- |
| peak INL, worst sample | 0.625 LSB (sample 19) | 0.561 LSB (sample 15) |
| peak INL, mean and sigma of the samples | 0.427 and 0.097 LSB | 0.379 and 0.071 LSB |
| peak DNL, worst sample | 0.464 LSB (sample 8) | 0.413 LSB (sample 5) |
| ovr_errors | 0 | 0 |
| LSB, mean and sigma | | 12.564 mV, 0.51 % |

Without mismatch frontend_dc gave 0.12, 0.20 and 0.34 LSB of DNL and 0.20, 0.33 and 0.48 LSB of INL at tt, slow and fast. The worst sample is 0.06 LSB further from its limit than the second try's 0.50 LSB, on another set of draws. The 100 samples of `make mismatch_long` judge the margin (mismatch-long.md).
