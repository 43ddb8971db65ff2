# Ring delay with fitted series resistors

The ring's series resistors can equalise the delays of the 16 fine signals to within 1.3 ps at every corner if they are fitted to the delays themselves rather than to the taps' source resistance. With 1.74k at the driver taps (p = 0), 483 ohm at p = 1 and p = 3, and none at p = 2, ring_delay gives a spread of 0.59, 1.30 and 0.53 ps at tt, slow and fast, against 34.0, 42.9 and 26.6 ps for the landed ring. The segments are unchanged. `signoff sim signoff/slif.toml ring_delay` on the fitted ring gave the same spread at each corner. The fit is not in spice/interp_ring.spice, because two benches of the whole converter do not yet run on it (last section).

| resistor | landed | fitted |
| --- | --- | --- |
| xser at p = 0 (w = 2 um) | 462 ohm, l = 3.28 um | 1.74k, l = 13.16 um |
| xser at p = 1 and 3 (w = 2 um) | 116 ohm, l = 0.62 um | 483 ohm, l = 3.46 um |
| p = 2 | none | none |

## Cause

Equal source resistance equalises the delays only if each tap's load current flows through that tap's own resistance alone. In the ring, the current into every comparator load also flows through the segments and the folder loads that the tap shares with its neighbours. The p = 2 taps, farthest from the drivers, share the most resistance and lag most. The landed values leave the driver taps 34 ps early at tt (133 ps against 167 ps). At the bench's load, each 100 ohm of series resistance adds about 2.8 ps, which points to about 28 fF a tap.

The values come from a Newton fit to the bench's own delays at tt, which converged in two steps. The fit gives 494 ohm at p = 1 and 472 ohm at p = 3. They differ only because the folding signal travels round the ring in one direction, and that direction reverses with the slope of the input. Both therefore take their mean. With the drivers' phases reversed in a copy of the deck, the spread is unchanged at every corner.

## Attempts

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

R1 is the one to take. It leaves the folding signal, its gain and its knee exactly as they were, and it costs 3.6 % of the fine path's bandwidth and 38 ps of delay at tt, because the driver taps are brought up to the mid taps rather than the reverse. R2 keeps the bandwidth but loads the folders harder, so the folder gain falls by 9 %. R3 belongs to the folder knee attempts (folder-knee-attempts.md): its 9.6k between drivers cuts each neighbour's share of a driver node, but the wave's direction then splits the p = 1 and p = 3 delays by up to 8 ps, which no fixed pair of series values removes for both slopes.

## Load of the real preamp

The bench's stand-in pair (100 uA tail, 500 ohm loads) presents about 25 fF a tap at 388 MHz at tt. The comparator's own preamp (50 uA tail, 3k loads, master input pair) presents about 37 fF, because its higher gain raises the Miller part. In a copy of ring_delay with the stand-in's loads and tails changed to the preamp's, the landed ring spreads 47.6, 63.2 and 35.5 ps, and R1 spreads 2.2, 4.1 and 1.0 ps at tt, slow and fast, with delays near 224 ps at tt. The fit therefore holds for the real load, because every delay term scales with the load capacitance, but the absolute ring delay in the converter is about a third longer than ring_delay shows.

## The whole converter on the fitted ring

The fitted ring was committed once (commit c007c18, together with the coarse capacitors of frontend-bandwidth.md) and run through a whole `.ci/run` on a clean clone, on a machine that other design runs shared. It raised the converter's and the model's figures at every corner:

| figure | 84bd62d | c007c18 (fitted ring and coarse capacitors) |
| --- | --- | --- |
| ENOB, converter_sine, tt / slow / fast | 5.66 / 5.79 / 5.88 | 5.84 / 5.91 / 5.97 |
| model SNDR at 97 MHz, tt / slow / fast | 33.44 / 32.02 / 34.79 dB | 34.43 / 33.06 / 35.53 dB |
| model ENOB at 99.95 MHz, tt / slow / fast | 5.23 / 5.00 / 5.47 | 5.40 / 5.16 / 5.59 |

`signoff sim` runs of converter_sine, converter_ramp and the model with the fitted ring alone (no coarse capacitors) gave the same ENOB (5.838, 5.905 and 5.972) and the same model figures to the printed digit, so the gain is the ring's.

It was taken out again for these reasons, of which the first three are the ring's own. The `signoff sim` runs with the fitted ring alone showed them.

- converter_ramp at fast fails its operating point ('Transient op failed, timestep too small'); with the coarse capacitors as well it had run through in the CI run.
- powerup at fast stops with 'timestep too small' at 2.171 us, 'trouble with' the gain-stage cascode xcore.xqcp9, which is the stop of powerup-timestep.md at the same point of the AVDD ramp. The landed ring runs through. With a 2 ns maximum step in place of 5 ns the same deck runs to its end (1.425 V, an ngspice run of the deck in a scratch folder), so the bench's step needs to shrink with this ring.
- frontend_dc at slow needs true gmin stepping at many more sweep points (14 in the CI run against 6, with 428 resistor vmax warnings against 93) and ran past its 20-minute limit in the CI run. The mismatch samples kept their draws (samples 1 and 2 gave 0.3907 and 0.3045 LSB of DNL, as in 84bd62d), and tt and fast gave the same DC figures to the printed digit.
- The coarse capacitors of the same commit drew new mismatch values for the whole fixed-seed set (frontend-bandwidth.md).

## DC drop

The series resistors carry only base current, about 0.1 uA, so their DC drop is common to both sides of a fine signal, and folder_knee's figures with R1 equal the landed ones to the fourth digit.
