# SLIF8 matching and speed budget

Two kinds of error move SLIF8's 255 transitions. An offset in a gain stage, a ladder tap, a folder or a combiner moves one stage crossing, and the ring interpolates every transition from the crossings around it, so that error moves about 16 neighbouring transitions together and shows as INL. An offset in a fine comparator moves only that comparator's eight transitions, so adjacent codes differ by two independent comparator offsets, and those offsets set the DNL. The budget takes each contributor's sigma from a short mismatch bench of its own block, and a seeded Monte Carlo of the fold and the ring turns the sigmas into the peak DNL and INL of a 20-sample set.

All figures are from the schematics at tt. The mismatch benches draw every parallel unit on its own, and the other benches merge them.

## Contributors

The table holds the second sizing, which is the landed one (model/parameters/slif8_budget.json); the first sizing's own parameters are in model/parameters/slif8_sized1.json, and its figures stand in brackets.

| contributor | sizing | sigma | measured by | mean peak DNL alone | mean peak INL alone | AVDD current | load on the ring |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain stage | 36 quads, 64 Nx=1 units a transistor, 37.5 ohm degeneration, gain 3.38 | 0.646 mV at the input | gain8_offset, 30 samples | 0.044 LSB | 0.329 LSB | 11.0 mA | none |
| ladder | 35 rppd segments of 60 by 0.69 um, 4.16 ohm at 3 mA from REFT | 0.225 % a segment, 0.095 mV at the worst crossing | ladder8_offset, 20 samples, and the kit's model of 200 segments | 0.004 LSB | 0.032 LSB | 3.0 mA from REFT | none |
| folder | folder3, 8 Nx=1 units a side, 680 ohm, 125 uA tails, 1.6k loads | 0.58 mV at its middle crossing, 0.53 mV over its nine, at the input (0.39 and 0.49 mV in the first sizing's record of commit 92eb325; see Attempts) | fold8_offset, 30 samples | 0.037 LSB | 0.281 LSB | 4.5 mA in 12 | none |
| combiner | combiner3, 8 Nx=1 units a side, 250 ohm, 250 uA tails, 1.33k loads | 0.37 mV at the input over its nine crossings, 0.28 mV at the middle one (0.33 mV over nine in the first sizing's record; see Attempts) | fold8_offset, 30 samples | 0.042 LSB | 0.254 LSB | 3.0 mA in 4 | drives it |
| ring | 64 rppd segments of 2.5 by 1.27 um, 160 ohm | 0.86 % a segment (0.81 % at 3 um), about 0.05 mV at a mid-tap transition | the kit's model of 200 segments | 0.048 LSB | 0.049 LSB | none | |
| fine comparator | comparator8, 8 Nx=1 preamp units a side with neutralising dummies, 4-unit master pair | 1.575 mV at its input (1.462 mV on CI's fixed set, with the inputs 0.45 or 0.5 V under AVDD), 0.26 to 0.27 mV at the converter's input behind a gain of 6.04 on average and 5.83 at least (0.33 mV behind 4.74 to 5.21 on the 133 ohm ring) | comparator8_offset, 30 samples with seed 1 | 0.275 LSB | 0.271 LSB | 11.2 mA in 32 | 51 fF a tap, 1.30 times SLIF's comparator |
| systematic | the fold's shape and the ring's interpolation, no mismatch | | frontend8_dc | 0.086 LSB | 0.149 LSB | | |

The shares are each contributor alone through the Monte Carlo, as the mean over its draws of the peak DNL and INL. The comparators set the DNL and the stage, folder and combiner the INL, with the comparators behind them.

The ring does more than interpolate. Each combiner drives its tap through its 1.33k load into a ring whose segments pull it toward its neighbours, and the folders' outputs are averaged with their neighbours through 2.2k, so one stage's offset reaches its own crossing at only about half its size and spreads to the crossings either side. The Monte Carlo takes that spread from the transistors. frontend8_dc was run twice, once with a 3.38 mV offset in series with G17's output (1 mV at the input), and the difference of the two sets of levels is the kernel through which every stage, ladder and folder error reaches the transitions. The combiners' own errors enter after the folders' averaging, so they take the kernel of the same front end with the averaging resistors left out.

| front end | kernel at the crossing | 4 transitions away | at the next crossing |
| --- | --- | --- | --- |
| first cut (400 ohm ring, four-unit combiners, no averaging) | 0.80 | 0.48 | 0.11 |
| the sized front end, for stage, ladder and folder errors | 0.51 | 0.40 | 0.22 |
| the sized front end without averaging, for combiner errors | 0.75 | 0.47 | 0.13 |
| the second sizing (160 ohm ring, combiners of 250 ohm and 250 uA), for stage, ladder and folder errors | 0.51 | 0.41 | 0.21 |
| the second sizing without averaging, for combiner errors | 0.78 | 0.49 | 0.11 |

A plain linear interpolation between crossings would give 1.0, 0.5 and 0.

## The Monte Carlo

`make slif8_budget` runs `python3 model/slif8_montecarlo.py predict --shares`, which draws 200 sets of 20 samples from model/parameters/slif8_budget.json in a few seconds, prints each set's worst DNL and INL and the number of samples over the limits as medians with their 10 to 90 % range, and then each contributor alone. `python3 model/slif8_montecarlo.py fit` writes the parameter file from the runs that it names. You can scale a contributor to try a lever before you size it, for example `--scale comparator=0.6` or `--scale combiner=0.7`.

A sample draws every stage's offset, every ladder segment, the folders' and combiners' crossing shifts with the covariance that fold8_offset measured between the crossings of one cell, every ring segment and every comparator. It adds the systematic levels of frontend8_dc and takes DNL and INL by frontend8_dc's endpoint method.

### Check against the first cut

The first cut's 20 transistor samples (make slif8_mismatch on commit f84a97b) are the check. model/parameters/slif8_firstcut.json holds the first cut's own circuit: its frontend8_dc transfer and kernel, fold8_offset on its four-unit combiner, gain8_offset's 0.560 mV, and the comparators' 2.35 mV at the ring from the first record's sample 1.

| over 20 samples | first cut on transistors | Monte Carlo, median set (10 to 90 % of sets) |
| --- | --- | --- |
| least peak DNL | 0.414 LSB | 0.418 LSB (0.370 to 0.461) |
| worst peak DNL | 1.059 LSB | 0.795 LSB (0.721 to 0.909) |
| samples over 0.5 LSB of DNL | 16 | 16 (13 to 18) |
| least peak INL | 0.662 LSB | 0.662 LSB (0.590 to 0.724) |
| worst peak INL | 1.379 LSB | 1.263 LSB (1.127 to 1.399) |
| samples over 1.0 LSB of INL | 5 | 6 (3 to 8) |

The Monte Carlo predicts both rows' counts and least figures and the worst INL. It places the worst DNL below the transistor set's 1.059 LSB, which lies beyond 90 % of its sets, so one code of that set is wider than the budget's sigmas give. The DNL predictions below are read with that in mind.

## Sizing

The DNL needs each comparator near 0.24 mV at the input. The first cut had 2.35 mV behind a gain of 4.7 (0.50 mV). The INL needs the stage, folder and combiner errors smaller together. The levers were tried on frontend8_dc at tt in copies of its deck, each costed in gain, systematic linearity and bandwidth. The first eight rows are on the first cut's cells and the rest on the cells of their time.

| lever | gain into the comparators, mean (least) | systematic DNL / INL | other | kept |
| --- | --- | --- | --- | --- |
| first cut | 4.87 (4.69) | 0.091 / 0.171 LSB | bandwidth 0.211 GHz | |
| combiner degeneration 565 to 300 ohm | 5.94 (5.58) | 0.145 / 0.282 | | no |
| 300 ohm, tails 150 to 175 uA | 6.69 (6.36) | 0.127 / 0.241 | | no |
| 250 ohm, 175 uA | 6.99 (6.56) | 0.147 / 0.287 | | no |
| 300 ohm, 200 uA | 7.31 (6.99) | 0.116 / 0.215 | | no |
| 200 ohm, 200 uA | 8.08 (7.51) | 0.160 / 0.316 | | no |
| 300 ohm, 200 uA, folder degeneration 680 to 560 ohm | 7.78 (7.36) | 0.137 / 0.261 | | no |
| 300 ohm, 225 uA | 7.88 (7.55) | 0.107 / 0.198 | 0.9 mA more | yes |
| combiner pairs and tails 4 to 8 units a side | | | combiner 0.53 to 0.33 mV, bandwidth 0.205 GHz | yes |
| folder pairs 8 to 16 units a side, tails 8 | | | folder 0.39 to 0.32 mV, bandwidth 0.184 GHz, fine path 170 ps slower | no |
| folder tails 4 to 8 units | | | folder 0.385 mV | no |
| stage outputs averaged, 2.6k between neighbours | 7.72 (7.40) | 0.146 / 0.495 | kernel 0.52 at the crossing, and a bow of 0.4 LSB over the range with no end termination | no |
| folder outputs averaged in a ring of 12, 3.2k | 7.23 (6.96) | 0.091 / 0.166 | kernel 0.58 | no |
| folder outputs averaged, 2.2k | 6.91 (6.65) | 0.087 / 0.155 | kernel 0.54, bandwidth 0.210 GHz | yes |
| comparator8, 11 preamp units a side, on the 133 ohm ring | 4.92 (4.76) | 0.081 / 0.144 | comparator 1.35 mV, short sine 6.44 bits | no |
| comparator8, 8 units a side, on the 133 ohm ring | 4.92 (4.74) | 0.081 / 0.143 | comparator 1.575 mV, short sine 6.77 bits | yes |

The combiner's limit rose with its tails to 0.3 V, so that its output stays linear over the 25 mV to its neighbour's crossing at the higher gain, and its outputs now sit 0.45 V under AVDD. comparator8 loads each tap more than SLIF's comparator, and the ring's delay spread then needed 133 ohm segments in place of 400 ohm (doc/notes/ring8-delay-spread.md). The lower ring impedance costs 29 % of the gain into the comparators, which is why the gain ends near 4.9 and not near the ceiling of about 8. With 11 preamp units the short sine lost 0.33 bit to the taps' load and missed its 6.5-bit row (doc/notes/comparator8-enob.md), so the preamp has 8.

The sized front end predicts as follows.

model/parameters/slif8_sized1.json (model/parameters/slif8_budget.json until the second sizing) holds the sized front end (commit 92eb325): its frontend8_dc transfer and both kernels, fold8_offset on the eight-unit combiner, gain8_offset's 0.646 mV on this commit's draws and comparator8_offset's 1.575 mV.

| over 20 samples | Monte Carlo, median set (10 to 90 % of sets) | sets with no sample over the limit |
| --- | --- | --- |
| worst peak DNL | 0.532 LSB (0.479 to 0.607) | 24 % |
| samples over 0.5 LSB of DNL | 1 (0 to 3) | |
| worst peak INL | 0.956 LSB (0.838 to 1.087) | 67 % |
| samples over 1.0 LSB of INL | 0 (0 to 1) | |

The comparators still set the DNL. At 0.32 mV at the input against the 0.24 mV that the DNL row needs, one sample in 20 is expected over 0.5 LSB. Scaling the comparators' share in the Monte Carlo puts the needed gain into the comparators near 6.2 at the least crossing with comparator8 as it is, which the 133 ohm ring's 29 % loss stands in the way of (`--scale comparator=0.77`, the same as a gain of 6.2, puts the worst DNL of the median set at 0.429 LSB and every sample under 0.5 LSB in 92 % of sets).

## Attempts on the 20-sample set

Each attempt runs frontend8_dc_units on the 20-sample fixed-seed set of signoff/long/slif8_long.toml at tt (make slif8_mismatch), beside the Monte Carlo's prediction for the same circuit.

| attempt | circuit | DNL, transistors | DNL, Monte Carlo | INL, transistors | INL, Monte Carlo |
| --- | --- | --- | --- | --- | --- |
| first cut | commit f84a97b | 0.414 to 1.059 LSB, 16 over 0.5 | 0.418 to 0.795, 16 over (13 to 18) | 0.662 to 1.379 LSB, 5 over 1.0 | 0.662 to 1.263, 6 over (3 to 8) |
| 1 | the sized front end, commit 92eb325 | 0.303 to 0.502 LSB, 1 over 0.5 (sample 3, 0.5017) | 0.280 to 0.532, 1 over (0 to 3) | 0.464 to 1.177 LSB, 3 over 1.0 (1.177, 1.085, 1.050) | 0.479 to 0.956, 0 over (0 to 1) |
| 2 | the second sizing: 160 ohm ring, combiners of 250 ohm with 250 uA tails | 0.272 to 0.429 LSB, none over 0.5, met | 0.247 to 0.457, 0 over (0 to 1); with the front end 17 % higher 0.253 to 0.465, 0 over (0 to 1) | 0.412 to 1.119 LSB, 3 over 1.0 (1.119, 1.067, 1.023) | 0.475 to 0.951, 0 over (0 to 1); with the front end 17 % higher 0.526 to 1.072, 1 over (0 to 3) |
| 3 | the second sizing with the folders' and combiners' pairs at 12 units a side, in a copy of commit 7ce914a's tree, not landed | 0.237 to 0.420 LSB, none over 0.5, met | 0.243 to 0.449, 0 over (0 to 1); with the front end 17 % higher 0.249 to 0.456, 0 over (0 to 1) | 0.443 to 0.872 LSB, none over 1.0, met | 0.450 to 0.880, 0 over (0 to 0); with the front end 17 % higher 0.490 to 0.982, 0 over (0 to 2) |

The Monte Carlo's ranges are its median set's least and worst, with the 10 to 90 % range of the count. Attempt 1 ran in 55.9 minutes of wall time and 350.6 CPU minutes (`/usr/bin/time` of the signoff command, eight samples at a time with two short runs beside it at nice 5), every operating point converged, and D and OVR were right beyond full scale in every sample.

The DNL came out as predicted, one sample over by 0.002 LSB. The INL came out worse: over the 20 samples the transistors' mean peak INL is 0.76 LSB against the Monte Carlo's 0.68, and at the ring taps, which leave the comparators out, 0.65 LSB against 0.55 for the Monte Carlo's front end alone. The stage, folder and combiner sigmas each rest on 30 samples, which leave about 13 % of uncertainty each, and the combiner's covariance between its nine crossings on the same 30, so the budget carries the front end about 17 % low. With the stage's, folders' and combiners' sigmas raised by 17 % the Monte Carlo gives a mean peak INL of 0.75 LSB and 0.63 LSB for the front end alone, as the transistors do, and then passes the INL row in 26 % of 20-sample sets, with a worst of 1.08 LSB in the median set.

The second attempt raised the gain into the comparators with a 160 ohm ring (2.5 um segments) and combiners of 250 ohm with 250 uA tails: 6.04 mean and 5.83 least against 4.92 and 4.74 (frontend8_dc at tt, 0.086 and 0.149 LSB systematic). Its own parameters (model/parameters/slif8_budget.json, fitted from make slif8_mismatch's fold8_offset, frontend8_dc and its two kernel runs, and the kit's 0.86 % for the narrower ring segments) predict the DNL row met in 82 % of sets and the INL row in 68 %, or in 76 % and 24 % with the front end's sigmas 17 % higher as attempt 1 showed them. On transistors (`make slif8_mismatch`, 73.5 minutes and 425.0 CPU minutes of `/usr/bin/time` with seven jobs, beside other runs for most of it) the DNL is met in every sample, at most 0.429 LSB (sample 3), and the INL misses in the same three samples as in attempt 1 (10, 12 and 14), by less: 1.119, 1.067 and 1.023 LSB. D and OVR were right beyond full scale in every sample and every operating point converged. make slif8_mismatch's fold8_offset read the folders at 0.53 mV and the combiners at 0.37 mV over their nine crossings, against 0.49 and 0.33 mV in the first sizing's record (commit 92eb325). The second sizing's combiner does not cause that: the same 30 samples with the first sizing's combiner3 put back, every other setting the same, give 0.536 and 0.370 mV, and each folder crossing of every sample within 0.001 mV of the run with the new combiner. What moved the figures between that record and this run was not found. A trial of the folders' averaging at 1.5k in place of 2.2k (frontend8_dc at tt and its kernel, 0.48 at the crossing against 0.51) lowers the gain to 5.71 mean and 5.53 least and moves the Monte Carlo by little: the INL row in 70 % of sets against 68 %, and the DNL row in 72 % against 82 %, so it was not taken.

The third attempt took the lever that the costing below names: the folders' and combiners' pairs at 12 Nx=1 units a side in place of 8, their tails unchanged. It ran in a copy of commit 7ce914a's tree with only spice/folder3.spice and spice/combiner3.spice changed (`signoff sim signoff/long/slif8_long.toml fold8_offset frontend8_dc_units --corner tt -j 6`, 2 h 55 min of wall time and 747 CPU minutes of `/usr/bin/time`, beside other design runs and a CI run for most of its time). fold8_offset put the folders at 0.423 mV and the combiners at 0.309 mV over their nine crossings (0.495 and 0.370 mV at the middle crossing), against 0.533 and 0.368 mV on the second sizing. The Monte Carlo on the second sizing's transfer and kernels with these two covariances in place of its own (`python3 model/slif8_montecarlo.py --parameters` a copy of model/parameters/slif8_budget.json so edited) predicted the INL row met in 92 % of 20-sample sets, and in 57 % with the stage, folder and combiner sigmas 17 % higher. On transistors both rows are met in every sample: the peak DNL is at most 0.420 LSB (sample 14) and the peak INL at most 0.872 LSB (sample 1), with a mean peak INL of 0.642 LSB against attempt 1's 0.76, and D and OVR are right beyond full scale in every sample. Every operating point converged. Sample 7 passed signoff's 60-minute limit on the loaded machine and was stopped; its deck, with the same seed, was run once more by ngspice -b on one thread and read by the bench's post script, which gave 0.237 and 0.552 LSB. The added units are new instances, so the kit draws a new fixed-seed set: these 20 samples are not those of attempts 1 and 2.

The third attempt is not in the tree. With 12 units a side the fine path loses 9 % of its bandwidth and leads the coarse channel by 140, 128 and 144 ps at tt, slow and fast (the costing table below), against coarse8_delay_match's 100 ps, so landing it needs coarse8's stages slowed with the fine path (R64), after which the 20-sample set must run again on the landed draws. One trial toward that ran in copies of frontend8_ac's run folders on the attempt's tree (`signoff sim signoff/slif8.toml frontend8_ac`, ngspice -b on one thread each): coarse8's folder-stage loads at 7k (rppd 1 by 26.5 um) in place of 5.5k put the coarse lead at 78, 61 and 90 ps at tt, slow and fast, from 140, 128 and 144 ps, with the fine path's bandwidth unchanged. The stage's larger swing and gain, its headroom and the converter runs were not run with it.

What the next attempt needs was read off the Monte Carlo with the sized front end's parameters (`python3 model/slif8_montecarlo.py predict` with the `--scale` factors below, 200 sets of 20 samples, seed 1). A factor of 1.17 on the stage, folder and combiner is the front end as the transistors of attempt 1 gave it, and gain=1.23 is the second attempt's 6.04 mean gain into the comparators against 4.92.

| scales | sets with no sample over 0.5 LSB of DNL | worst peak DNL, median set | sets with no sample over 1.0 LSB of INL | worst peak INL, median set |
| --- | --- | --- | --- | --- |
| none (the budget as measured block by block) | 24 % | 0.532 LSB | 67 % | 0.956 LSB |
| stage, folder, combiner 1.17 (attempt 1 as its transistors gave it) | 20 % | 0.538 | 27 % | 1.066 |
| the same, gain 1.23 (the second attempt's ring and combiners) | 83 % | 0.454 | 38 % | 1.027 |
| stage 0.82, folder and combiner 1.17, gain 1.23 | 86 % | 0.451 | 82 % | 0.913 |
| stage 1.17, folder and combiner 0.82, gain 1.23 | 86 % | 0.446 | 78 % | 0.920 |
| stage, folder and combiner 0.94, gain 1.23 | 87 % | 0.445 | 90 % | 0.877 |
| stage, folder and combiner 0.82, gain 1.23 | 88 % | 0.441 | 99 % | 0.799 |

So the second attempt's gain settles the DNL, and the INL needs the front end's errors about 30 % under attempt 1's in one place (the gain stages, or the folders and combiners together) or about 20 % under them everywhere. A 30 % lower offset sigma takes about twice the device area, with its capacitance on the input or on the folders' outputs, so the next attempt has to be costed in bandwidth (Speed budget) before it is sized.

The same reading on the second sizing's own parameters (model/parameters/slif8_budget.json), whose folder and combiner sigmas are already the higher ones of its fold8_offset run:

| scales | sets with no sample over 0.5 LSB of DNL | worst peak DNL, median set | sets with no sample over 1.0 LSB of INL | worst peak INL, median set |
| --- | --- | --- | --- | --- |
| none | 82 % | 0.457 LSB | 68 % | 0.951 LSB |
| stage, folder, combiner 1.17 | 76 % | 0.465 | 24 % | 1.072 |
| stage 0.82, folder and combiner 1.17 | 80 % | 0.461 | 60 % | 0.975 |
| stage 1.17, folder and combiner 0.82 | 82 % | 0.455 | 72 % | 0.944 |
| stage, folder and combiner 0.94 | 82 % | 0.454 | 81 % | 0.911 |
| stage, folder and combiner 0.82 | 85 % | 0.449 | 96 % | 0.834 |

The second attempt's transistors (INL 1.119 LSB worst, 3 over) sit with the 1.17 row. So the third attempt needs the stage, folder and combiner errors together about 30 % under the second sizing's transistors (0.82 against 1.17), or the folders and combiners alone about 30 % under them for about three sets in four; each takes about twice the devices' area, with their capacitance on the input or on the folders' outputs, to be costed against the speed budget before it is sized.

### Where the folders' and combiners' errors come from, and what halving their spread costs

Two copies of make slif8_mismatch's fold8_offset set (commit 8f7c840's cells, the same 30 seeds), one with the kit's mismatch in the resistors alone (the npn from hbt_typ) and one in the npn alone (the resistors from res_typ), each sample run by ngspice on one thread:

| mismatch drawn in | folders, rms over nine crossings | folders, middle crossing | combiners, rms over nine | combiners, middle |
| --- | --- | --- | --- | --- |
| every device (make slif8_mismatch) | 0.536 mV | 0.580 mV | 0.368 mV | 0.277 mV |
| the resistors alone | 0.195 | 0.167 | 0.146 | 0.120 |
| the npn alone | 0.450 | 0.561 | 0.302 | 0.344 |

The npn carry about 85 % of the variance, so larger degeneration and load resistors could take at most about 7 % off either sigma, and the lever is the count of units: the kit draws one area error an instance, whatever its Nx. Copies of CI's run folders of commit 8f7c840 with the folders' and combiners' pairs at 16 units a side in place of 8 (their tails unchanged; 0.71 times the npn's share of their sigma, so about 0.76 times their whole sigma, 0.89 against the 1.17 baseline of the table above, for which the Monte Carlo gives the INL row met in 66 % of sets, and 50 % with 12 units a side) gave, by ngspice on one thread at each point:

| figure | second sizing (CI of commit 8f7c840) | pairs of 12 units a side | pairs of 16 units a side |
| --- | --- | --- | --- |
| bandwidth, tt / slow / fast (frontend8_ac) | 0.203 / 0.179 / 0.233 GHz | 0.185 / 0.163 / 0.212 GHz | 0.169 / 0.149 / 0.193 GHz |
| coarse lead over the fine path, tt / slow / fast (frontend8_ac) | 8.9 / 14.7 / 26.6 ps | 140 / 128 / 144 ps, against the 100 ps target | 263 / 260 / 256 ps |
| gain into the comparators, mean and least; systematic DNL and INL (frontend8_dc at tt) | 6.04 and 5.83; 0.086 and 0.149 LSB | not run | 6.06 and 5.86; 0.086 and 0.150 LSB |
| converter8_short at tt: ENOB, third harmonic | 6.811 bits, -43.11 dBc | 6.654 bits, -42.76 dBc | 6.497 bits, -41.63 dBc, under the 6.5-bit row |
| converter8_short at slow: ENOB, third harmonic | 6.219 bits, -39.64 dBc (`signoff sim`) | 6.239 bits, -39.87 dBc | not run |
| INL row met in the Monte Carlo, with the 1.17 baseline | 24 % of sets | 50 % | 66 % |

So the area that the INL needs costs the fine path 17 % of its bandwidth and about 250 ps of delay, and the short sine's row with it; 12 units a side cost 9 % and about 125 ps, keep the short sine's row, miss the coarse lead's 100 ps target unless the coarse path is slowed with them, and meet the INL row in only half of the Monte Carlo's sets. The third attempt therefore has to come with the fine path's bandwidth bought back where its delay arises, as the plan's revision after the budget (the fine path for 97 MHz) sets out, or with the stages' share cut instead (twice the input units, which doubles the pins' 8.6 pF); it was not run on the 20-sample set here.

## Speed budget

The fine path's signal-dependent delay sets SLIF8's distortion. Compiet (section 6.2) gives the third harmonic of an overdriven stage's delay as HD3 = 2/(3 pi) x omega x dt, where dt is how much the delay moves with the input. The measures are the 32-sample sines on transistors at tt: converter8_short at 31.25 MHz in CI, and converter8_fast at 93.75 MHz (15 cycles) in `make slif8_fast`.

| figure at tt | first cut (commit 5df2bae's circuit) | sized front end (commit 92eb325) | second sizing (`signoff sim`) |
| --- | --- | --- | --- |
| bandwidth, input to fine signal 28, tt / slow / fast (frontend8_ac) | 0.211 / 0.188 / 0.237 GHz | 0.212 / 0.187 / 0.242 GHz | 0.203 / 0.179 / 0.233 GHz |
| ENOB and third harmonic at 31.25 MHz (converter8_short) | 6.904 bits, -44.23 dBc | 6.765 bits, -43.16 dBc | 6.811 bits, -43.11 dBc |
| ENOB and third harmonic at 93.75 MHz (converter8_fast) | 1.42 bits, -19.84 dBc | 3.87 bits, -28.76 dBc | 3.66 bits, -28.07 dBc |

At 31.25 MHz the sized front end's -43.16 dBc is a dt of 167 ps, about a fifth of its pole's 750 ps time constant. The plan's 42 dB at 97 MHz leaves, after the 49.9 dB of 8-bit quantisation, about -43 dBc for distortion, which at 97 MHz needs a dt of about 55 ps. At the same share of the time constant that is a front end of at least 0.64 GHz, three times today's, and the 93.75 MHz records show that the share grows with the frequency, because the fine signals then overdrive the stages for longer. Compiet's rule of ten times the input frequency asks 0.97 GHz.

| lever | bandwidth at tt (frontend8_ac) | in the budget |
| --- | --- | --- |
| first cut | 0.211 GHz | |
| combiners of 300 ohm and 225 uA with eight units a side | 0.205 GHz | yes |
| folders of 16 units a side | 0.184 GHz, and 170 ps more delay | no |
| the folders' averaging through 2.2k | 0.210 GHz | yes |
| comparator8 with 11 preamp units on the 133 ohm ring | 0.192 GHz | no |
| comparator8 with 8 preamp units on the 133 ohm ring, the sized front end | 0.212 GHz | yes |
| the second sizing: 160 ohm ring, combiners of 250 ohm with 250 uA tails | 0.203 GHz | yes |

Neither short sine's codes at tt are converged in time step on the second sizing: with trtol = 0.5 converter8_short reads 6.764 bits and converter8_fast 3.782 bits (doc/notes/slif8-step-check.md). The second sizing gives up 4 % of the bandwidth at every corner and 0.7 dB of the third harmonic at 93.75 MHz (converter8_fast at tt, `signoff sim`, 3.66 bits), for the 1.23 times more gain into the comparators that the DNL needs. The ring costs the bandwidth and the combiners give most of the gain: copies of CI's run folders of commit 8f7c840 with one cell put back to the first sizing's, every other setting the same, give 0.212 GHz at tt with the 133 ohm ring and the new combiners and 0.204 GHz with the first sizing's combiners and the 160 ohm ring, against 0.203 GHz with both new (frontend8_ac), and a gain into the comparators of 5.61 and 5.29 on average, against 6.04 with both new and 4.92 with neither (frontend8_dc at tt). At slow, where the bandwidth is lowest (0.179 GHz), converter8_short gives 6.219 bits with the third harmonic at -39.64 dBc, against 6.698 bits on the first sizing, and at fast 6.956 bits against 7.125 (`signoff sim` on commit 8f7c840); the 31.25 MHz row is judged at tt, but the long records' 6.8 bits at every corner (enob8) will have to be run on this sizing. At slow, copies of that run folder with one cell put back to the first sizing's, every other setting the same, give 6.533 bits (-41.65 dBc) with the 160 ohm ring and the first sizing's combiners, 6.686 bits (-42.53 dBc) with the new combiners and the 133 ohm ring, and 6.698 bits (-42.73 dBc) with both put back, which is the first sizing's figure without the 1 Tohm shunt: the shunt moves nothing, the ring alone costs 0.17 bit, the combiners alone 0.01 bit, and the two together 0.48 bit. Why they interact was not found.

The 133 ohm ring wins back what comparator8's load and the combiners' collectors cost, and the front end's bandwidth is now held by its input: the 9,216 input units load each pin with about 8.6 pF, whose pole with the 50 ohm source lies near 0.37 GHz by itself. A front end of 0.64 GHz therefore needs a buffer between the pins and the 36 stages, emitter followers that leave the source under about a third of that load, and the stage and folder poles moved up with it, which at the same gain costs current in proportion. That is the next step for the 97 MHz row, and the matching budget above holds for it, because the buffer's offset is common to both sides of every stage.

## Power

converter8_short gives the transistor converter's power from AVDD, DVDD, REFT and IREF, without the routed encoder8, which has not been through the flow. encoder8 synthesises to 91 flip-flops and 342 gates in Yosys, against 51 and 189 for SLIF's encoder, whose routed netlist draws 2.38 mW at tt with half its inputs toggling a cycle (encoder_flow). Scaled by the flip-flops, encoder8 would draw about 4.25 mW; this is an estimate, not a run.

| figure (converter8_short) | tt | slow | fast |
| --- | --- | --- | --- |
| first cut, in CI | 98.6 mW | | |
| sized front end, `signoff sim` on commit 92eb325 | 103.9 mW | 87.0 mW | 123.8 mW |
| with encoder8's estimate | 108.2 mW against 110 mW | | |
| second sizing, `signoff sim` on commit 8f7c840 | 104.66 mW | 87.63 mW | 124.64 mW |
| with encoder8's estimate | 108.9 mW against 110 mW | | |

The sized front end adds 0.9 mA in the combiners' tails, 1.0 mA of ladder current from REFT, 0.28 mA in the coarse channel's stages and 33 uA in the VCAS divider, which account for about 4.7 of the 5.3 mW added at tt. The second sizing's twelve combiner tails take 25 uA more each, 0.75 mW at 2.5 V, against the 0.76 mW that converter8_short read. The 75 mW stretch is not met. The comparators (11.2 mA) and the stages (11.0 mA) are the largest shares, and the buffer that the speed budget asks for will add to them.
