# Ring delay with fitted series resistors

The ring's series resistors are fitted to the delays of the 16 fine signals into their comparators rather than to the taps' source resistance. spice/interp_ring.spice holds 1.69k at the driver taps (p = 0), 465 ohm at p = 1 and p = 3, and none at p = 2, with the 800 ohm segments unchanged. On ring_delay, whose taps are loaded by the comparator cells, the delays then spread by 2.42, 3.94 and 1.42 ps at tt, slow and fast, against 47.6, 59.7 and 37.3 ps with the earlier values.

| resistor (w = 2 um) | earlier | fitted |
| --- | --- | --- |
| xser at p = 0 | 462 ohm, l = 3.28 um | 1.69k, l = 12.76 um |
| xser at p = 1 and 3 | 116 ohm, l = 0.62 um | 465 ohm, l = 3.31 um |
| p = 2 | none | none |

Each length gives its resistance from the kit's rppd at tt (260 ohm a square and 35 ohm um of end resistance at each end).

## Cause

Equal source resistance equalises the delays only if each tap's load current flows through that tap's own resistance alone. In the ring, the current into every comparator load also flows through the segments and the folder loads that the tap shares with its neighbours. The p = 2 taps, farthest from the drivers, share the most resistance and lag most. With the comparator cells as load, the earlier values leave the driver taps 48 ps early at tt (174.6 ps against 222.2 ps at p = 2). A series resistor feeds only its own comparator, so each one moves only its own tap's delay, by about 3.6 ps for 100 ohm at p = 0 and 3.3 ps at p = 1 and 3 (tt), which points to about 35 fF a tap.

p = 1 and p = 3 differ by 2.4 ps at tt whatever their resistors, because the folding signal travels round the ring in one direction, and that direction reverses with the slope of the input. Both therefore take one value, fitted to their mean.

## Fit on the comparator load

The fit ran on copies of signoff's ring_delay run folder at each corner (ngspice -b, one thread), with the series lengths set in the cells file and the 32 source-resistance analyses left out, since they do not enter the delays. It is a Newton step on two unknowns (the p = 0 resistor, and the one resistor at p = 1 and 3) against two errors (p = 0 less p = 2, and the mean of p = 1 and 3 less p = 2), with the Jacobian from 50 ohm steps. The ring taken was then run through `signoff sim signoff/slif.toml ring_delay` at each corner, which gave the same spreads as the copies.

| attempt | p = 0 | p = 1 and 3 | delays p = 0 to 3 at tt | spread tt / slow / fast | taken |
| --- | --- | --- | --- | --- | --- |
| start (the stand-in fit below) | 1.74k | 483 ohm | 221.5, 219.2, 219.7, 221.6 ps | 2.43 ps at tt | no |
| 1, one Newton step from the start | 1.69k | 465 ohm | 219.9, 218.6, 219.8, 221.0 ps | 2.42 / 3.94 / 1.42 ps | yes |
| 2, half the budget spent to save bandwidth | 1.58k | 440 ohm | 215.7, 217.9, 220.1, 220.3 ps | 4.60 / 5.49 / 4.10 ps | no |
| 3, fitted to frontend_ac's own tap delays | 2.00k | 655 ohm | 230.7, 224.9, 218.8, 227.4 ps | 11.9 / 15.9 / 8.53 ps | no |

The first step left both errors under 0.03 ps once the lengths were rounded to 0.01 um, because the delays are linear in the series resistance. The spread of attempt 1 is the p = 1 and p = 3 split alone. Attempt 2 saves 4.9 ps of fine-path delay and 0.5 % of bandwidth in frontend_ac at tt (a run by hand in a copy of the run folder) for twice the spread, so it was not taken. Attempt 3 is described under the front end below.

## Front end with the fitted ring

folder_knee and frontend_ac include the folder cells and the extracted input core. The earlier ring was run on the same decks by hand in copies of the signoff run folders, with only the interp_ring cell changed.

| figure | corner | earlier ring | fitted ring |
| --- | --- | --- | --- |
| folder_knee folder_gain | tt | 3.50579 | 3.50580 |
| folder_knee knee_mv | tt | 62.922 mV | 62.922 mV |
| folder_knee linearity_error_pct | tt | 5.833 % | 5.833 % |
| frontend_ac bw_ghz | tt / slow / fast | 0.3554 / 0.3167 / 0.3944 | 0.3373 / 0.2968 / 0.3787 |
| frontend_ac delay_ps (fine) | tt / slow / fast | 742.5 / 815.3 / 683.1 ps | 794.1 / 880.7 / 723.0 ps |
| frontend_ac coarse_delay_diff_ps | tt / slow / fast | 369.6 / 389.9 / 356.0 ps | 421.1 / 455.4 / 395.9 ps |

The series resistors carry only base current, so folder_knee does not move. frontend_ac reads fine signal 12, which is a driver tap, the one that the fit slows most. Its bandwidth falls by 5.1, 6.3 and 4.0 % and its delay grows by 52, 65 and 40 ps at tt, slow and fast. The coarse path does not move, so the coarse delay difference grows by the same amount.

A copy of frontend_ac's deck at tt ran each of the four tap positions (fine signals 12 to 15) at its own crossing, found by a DC sweep, to see what the fine path as a whole loses.

| tap | crossing | earlier ring, bandwidth and delay | fitted ring | attempt 3 |
| --- | --- | --- | --- | --- |
| p = 0 (fine signal 12) | -25.0 mV | 0.3554 GHz, 742.5 ps | 0.3373 GHz, 794.1 ps | 0.3319 GHz, 807.4 ps |
| p = 1 (13) | -13.8 mV | 0.3464 GHz, 781.0 ps | 0.3382 GHz, 797.4 ps | 0.3347 GHz, 805.8 ps |
| p = 2 (14) | 0.0 mV | 0.3437 GHz, 804.0 ps | 0.3385 GHz, 807.2 ps | 0.3365 GHz, 808.3 ps |
| p = 3 (15) | +13.8 mV | 0.3463 GHz, 780.8 ps | 0.3396 GHz, 804.6 ps | 0.3346 GHz, 805.7 ps |

With the earlier ring the p = 2 taps already had 0.344 GHz and 804 ps, so the fitted ring brings the driver taps near the slowest taps, and the fine path's slowest tap loses 1.5 % of its bandwidth. In the front end the fitted ring still leaves the driver taps 13 ps early (group delay at 100 MHz), against none on ring_delay. The likeliest reason, not shown by a run, is that ring_delay drives its taps from ideal sources on 1.6k loads, and so leaves out the folders' own collector capacitance, which the eight-unit folder pairs doubled. Attempt 3 equalises the front end's taps to 2.6 ps but spreads ring_delay by 11.9 and 15.9 ps at tt and slow, past its 10 ps, so it was not taken. If that is the reason, ring_delay's drivers need the folders' output capacitance before the two benches can agree.

## Whole converter on the fitted ring

The three runs that stopped or ran long with the first fit were run again on the fitted ring, at the corners where they had failed. The regenerated benches of the note "Benches left behind by the bias reference in units" were used. Each run is ngspice -b on one thread in a copy of signoff's run folder (fast or slow model header, extracted input core with merged units for powerup and converter_ramp, the unit-by-unit core for frontend_dc), with only the interp_ring cell or the named option changed. The fitted frontend_dc row is signoff's own run, timed by the run folder's files. CPU is user time from /usr/bin/time on the 8-core machine, which other design runs shared.

| bench | corner | change to the deck | ring | result | figure | CPU |
| --- | --- | --- | --- | --- | --- | --- |
| powerup | fast | none (5 ns maximum step) | earlier | runs to 27.8 us, 5,729 time points | vce_max_v 1.437287 V | 121 s |
| powerup | fast | none (5 ns maximum step) | fitted | runs to 27.8 us, 5,729 time points | vce_max_v 1.437287 V | 125 s |
| powerup | fast | none (5 ns maximum step) | first fit (1.74k, 483 ohm) | runs to 27.8 us, 5,729 time points | vce_max_v 1.437287 V | 124 s |
| powerup | fast | 2 ns maximum step | fitted | runs to 27.8 us, 14,070 time points | vce_max_v 1.436861 V | 339 s |
| converter_ramp | fast | transient cut to 30 ns, power from 25 to 30 ns | earlier | operating point converges (dynamic gmin fails, true gmin completes), 1,062 accepted and 328 rejected points | vce_max_v 1.439893 V, 59.48 mW | 58 s |
| converter_ramp | fast | as above | fitted | as above, 1,066 accepted and 328 rejected points | vce_max_v 1.439892 V, 59.48 mW | 60 s |
| frontend_dc | slow | none, no mismatch samples | earlier | 481 points, 4 with true gmin stepping | dnl 0.2008, inl 0.3312 LSB, no OVR error | 250 s |
| frontend_dc | slow | none, no mismatch samples | fitted | 481 points, 4 with true gmin stepping | dnl 0.2008, inl 0.3312 LSB, no OVR error | 247 s wall |

powerup at fast no longer stops, with the first fit either, so what removed the stop at 2.171 us is the rest of the tree (the folders, edge quads and VBH reference in units), not the small change of the resistors. Which of those changes removed it was not run. The tighter check moves vce_max_v by 0.43 mV, so the bench keeps its 5 ns maximum step and its generator was not changed. `signoff sim signoff/slif.toml powerup --corner fast` gave the same 1.437287 V. Neither ring's powerup logged a 'singular matrix' warning. converter_ramp's operating point converges with both rings, and the single 'singular matrix' warning at the internal node of xring.xser1 during gmin stepping appears with the earlier ring as well, so it marks the zero starting state, not the fitted resistors. frontend_dc at slow gives the same figures to the printed digit with both rings, and `signoff sim signoff/slif.toml frontend_dc --corner slow --samples 0` took 7 minutes 57 seconds of wall time, of which the extraction of the unit-by-unit core was about 4 minutes.

## What was not run

converter_ramp was not run at its full length, converter_sine and clock_stopped were not run, and powerup, converter_ramp and frontend_dc were run at one corner each. frontend_dc ran without mismatch samples. ladder_dynamic, which still names xbias.er1, was not run. The model bench (sndr_model) was not run on the fitted ring, and neither was the planted ring-segment fault, whose patch now carries the fitted resistors' comment as its context and still applies. No run used an extraction of the ring, which is not drawn.

## Earlier fit on a stand-in load

The first fit (1.74k and 483 ohm) was made when ring_delay loaded each tap with an npn pair on an ideal tail, which presents about 25 fF a tap against about 37 fF for the comparator (see the note "Ring benches loaded by the comparator cells"). It gave spreads of 0.59, 1.30 and 0.53 ps there, and 2.4 ps at tt on the comparator-loaded bench. Its attempts, on the four-unit folders and the stand-in load, are kept below.

### Attempts on the stand-in load

Each attempt was run on ring_delay at every corner (schematic ring, stand-in preamp load), on folder_knee at every corner (extracted core), and on frontend_ac at tt (extracted core). Delays are those of the four tap positions p = 0 to 3. Folder gain and knee are folder_knee's figures at tt.

| attempt | segments | series p = 0, 1 and 3 | spread tt / slow / fast | delay at tt | delay at slow | delay at fast | folder gain | knee |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| landed | 800 ohm | 462, 116 ohm | 34.0 / 42.9 / 26.6 ps | 133 to 167 ps | 164 to 207 ps | 106 to 133 ps | 3.49 | 63.0 mV |
| R1, fitted series | 800 ohm | 1.74k, 483 ohm | 0.59 / 1.30 / 0.53 ps | 169 to 170 ps | 207 to 208 ps | 135 to 136 ps | 3.49 | 63.0 mV |
| R2, shorter segments | 600 ohm (l = 2.05 um) | 1.31k, 362 ohm | 0.34 / 0.88 / 0.56 ps | 150 ps | 185 to 186 ps | 119 ps | 3.17 | 64.3 mV |
| R3, longer segments | 2.4k (l = 9.02 um) | 5.00k, 1.45k | 5.35 / 8.44 / 3.29 ps | 270 to 276 ps | 315 to 323 ps | 226 to 229 ps | 4.56 | 55.3 mV |

| attempt | fine-path bandwidth (frontend_ac, tt) | fine-path delay | coarse delay difference |
| --- | --- | --- | --- |
| landed | 0.475 GHz | 607 ps | 60 ps |
| R1 | 0.458 GHz | 645 ps | 98 ps |
| R2 | 0.479 GHz | 620 ps | 73 ps |
| R3 | 0.359 GHz | 786 ps | 238 ps |

R1 is the one to take. It leaves the folding signal, its gain and its knee exactly as they were, and it costs 3.6 % of the fine path's bandwidth and 38 ps of delay at tt, because the driver taps are brought up to the mid taps rather than the reverse. R2 keeps the bandwidth but loads the folders harder, so the folder gain falls by 9 %. R3 belongs to the folder knee attempts (see the note "Folder linearity and knee against the present architecture"): its 9.6k between drivers cuts each neighbour's share of a driver node, but the wave's direction then splits the p = 1 and p = 3 delays by up to 8 ps, which no fixed pair of series values removes for both slopes.

### Load of the real preamp

The bench's stand-in pair (100 uA tail, 500 ohm loads) presents about 25 fF a tap at 388 MHz at tt. The comparator's own preamp (50 uA tail, 3k loads, master input pair) presents about 37 fF, because its higher gain raises the Miller part. In a copy of ring_delay with the stand-in's loads and tails changed to the preamp's, the landed ring spreads 47.6, 63.2 and 35.5 ps, and R1 spreads 2.2, 4.1 and 1.0 ps at tt, slow and fast, with delays near 224 ps at tt. The fit therefore holds for the real load, because every delay term scales with the load capacitance, but the absolute ring delay in the converter is about a third longer than ring_delay shows.

### The whole converter on the first fit

The fitted ring was committed once (commit c007c18, together with the coarse capacitors of the note "Front-end bandwidth and coarse-to-fine delay") and run through a whole `.ci/run` on a clean clone, on a machine that other design runs shared. It raised the converter's and the model's figures at every corner:

| figure | 84bd62d | c007c18 (fitted ring and coarse capacitors) |
| --- | --- | --- |
| ENOB, converter_sine, tt / slow / fast | 5.66 / 5.79 / 5.88 | 5.84 / 5.91 / 5.97 |
| model SNDR at 97 MHz, tt / slow / fast | 33.44 / 32.02 / 34.79 dB | 34.43 / 33.06 / 35.53 dB |
| model ENOB at 99.95 MHz, tt / slow / fast | 5.23 / 5.00 / 5.47 | 5.40 / 5.16 / 5.59 |

`signoff sim` runs of converter_sine, converter_ramp and the model with the fitted ring alone (no coarse capacitors) gave the same ENOB (5.838, 5.905 and 5.972) and the same model figures to the printed digit, so the gain is the ring's.

It was taken out again for these reasons, of which the first three are the ring's own. The `signoff sim` runs with the fitted ring alone showed them.

- converter_ramp at fast fails its operating point ('Transient op failed, timestep too small'); with the coarse capacitors as well it had run through in the CI run.
- powerup at fast stops with 'timestep too small' at 2.171 us, 'trouble with' the gain-stage cascode xcore.xqcp9, which is the stop of the note "Power-up transient stopping as the bias comes up" at the same point of the AVDD ramp. The landed ring runs through. With a 2 ns maximum step in place of 5 ns the same deck runs to its end (1.425 V, an ngspice run of the deck in a scratch folder), so the bench's step needs to shrink with this ring.
- frontend_dc at slow needs true gmin stepping at many more sweep points (14 in the CI run against 6, with 428 resistor vmax warnings against 93) and ran past its 20-minute limit in the CI run. The mismatch samples kept their draws (samples 1 and 2 gave 0.3907 and 0.3045 LSB of DNL, as in 84bd62d), and tt and fast gave the same DC figures to the printed digit.
- The coarse capacitors of the same commit drew new mismatch values for the whole fixed-seed set (see the note "Front-end bandwidth and coarse-to-fine delay").

The first three were run again on the present tree, as the section on the whole converter above shows.

