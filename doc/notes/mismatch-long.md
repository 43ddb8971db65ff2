# Long mismatch run: 100 samples at tt with another seed

`make mismatch_long` runs frontend_dc and gain_offset on 100 mismatch samples at tt, drawn with seed 1009 in place of the fixed set that CI uses, and summarises them with tools/mismatch_long.py. It is not part of CI. It measures how much margin the landed front end has against mismatch beyond CI's 20 samples (review finding R33).

## Run

The run below used the tree of commit aea8c20, which has the same circuit and benches as the commit that added the make target. It ran in a clean clone after that commit's whole `.ci/run`, with its build, and the command was the target's first line:

    signoff sim signoff/slif.toml frontend_dc gain_offset --corner tt --samples 100 --seed 1009 --out build/mismatch_long -j 8

After that, `python3 tools/mismatch_long.py build/mismatch_long` summarised it. The core is the drawn core's extraction, unit by unit, with self-heating on, and the other cells are schematics, as in CI. The run took 100 minutes of wall time and 510 CPU minutes. For about 60 of those minutes it shared the 8 cores with a whole `.ci/run`.

## Result

| figure | limit | 100 samples, seed 1009 | CI's 20 samples (CI run of commit aea8c20) |
| --- | --- | --- | --- |
| samples with figures | | 99 of 100 for frontend_dc, 100 of 100 for gain_offset | 20 of 20, 30 of 30 |
| peak DNL: mean, sigma, worst | 0.5 LSB | 0.305, 0.044, 0.417 LSB (sample 57) | 0.338, 0.060, 0.464 LSB (sample 8) |
| samples over the DNL limit | 0 | 0 | 0 |
| peak INL: mean, sigma, worst | 0.6 LSB | 0.430, 0.096, 0.746 LSB (sample 88) | 0.427, 0.097, 0.625 LSB (sample 19) |
| samples over the INL limit | 0 | 7 (0.606 to 0.746 LSB) | 1 |
| samples with D or OVR wrong at the eight points beyond full scale | 0 | 4 (samples 5, 27, 46, 66) | 0 |
| gain-stage offset sigma | 1.0 mV | 0.949 mV (100 samples) | 0.887 mV (30 samples) |

The summary exits with status 1, because sample 77 has no figure. Its operating point at -600 mV failed through dynamic and true gmin stepping, source stepping and the transient operating point. It is the failure of doc/notes/frontend-dc-operating-point.md, and it shows that the clock buffer's held levels did not make the operating point converge for every draw.

The four OVR errors have one cause, the span that R33 names. The overrange thresholds follow the ladder current, and in these samples the LSB is 12.79, 12.88, 12.19 and 12.95 mV, against 12.53 mV nominal:

- Samples 5, 27 and 66: the span is wide. CHI sits at 410.6 and 413.5 mV, or CLO at -413.3 mV, so OVR stays low at +410 or -410 mV.
- Sample 46: the span is narrow. The thresholds sit at -386.9 and +387.4 mV, so OVR is set at -390 and +390 mV.

## Reading

The DNL and offset rows hold with margin over the larger set. INL does not: 7 % of the samples exceed 0.6 LSB, as R33's 40 samples did (3 of 40, mean 0.43 and sigma 0.10 LSB). The mean and sigma of CI's set lie close to those of the 100, so CI's set is not unusually kind, and its one failing sample is the expected share. The fix of review finding R33 (the folders sized against their own mismatch, and the span's reference and sinks given units) is still to come, and this run is the baseline to judge it against.

## Rerun on the redrawn front end

The same target was run again on the redraw of review finding R33 (the folders sized against their own mismatch, the span's reference and sink in units, the 24-unit overrange quads, the coarse capacitors, the fitted ring and the cascoded clock receiver), in a clean clone of commit 57f5a59, whose circuit, frontend_dc and gain_offset are those of the CI run of commit 067fe95 (CI runs and run-time levers, CI with the redraw). The command was the target's own, `make mismatch_long`, with the same seed 1009, so these 100 draws are new ones of the new netlist and are not comparable sample for sample with the baseline above. It ran at nice 15 beside two whole `.ci/run`s and other design runs, and signoff's time limit stopped 15 samples and the nominal run, starved of CPU, before they finished (a limit of wall time, not a failed run). Those 16 run folders were then run again by hand, `ngspice -b` on their own `run.sp` with signoff's start-up file and the bench's post script on the result, on an otherwise idle machine. Every one of the 101 frontend_dc runs and 100 gain_offset runs then converged, and the nominal run gave the CI run's figures to the printed digit.

| figure | limit | baseline, 100 samples | redraw, 100 samples | redraw, CI's 20 samples |
| --- | --- | --- | --- | --- |
| samples with figures | | 99 of 100, 100 of 100 | 100 of 100, 100 of 100 | 20 of 20, 30 of 30 |
| peak DNL: mean, sigma, worst | 0.5 LSB | 0.305, 0.044, 0.417 LSB | 0.316, 0.042, 0.433 LSB (sample 29) | 0.322, 0.047, 0.413 LSB (sample 5) |
| samples over the DNL limit | 0 | 0 | 0 | 0 |
| peak INL: mean, sigma, worst | 0.6 LSB | 0.430, 0.096, 0.746 LSB | 0.392, 0.085, 0.721 LSB (sample 49) | 0.379, 0.071, 0.561 LSB (sample 15) |
| samples over the INL limit | 0 | 7 | 2 (0.659 and 0.721 LSB, samples 19 and 49) | 0 |
| samples with D or OVR wrong at the eight points beyond full scale | 0 | 4 | 0 | 0 |
| gain-stage offset sigma | 1.0 mV | 0.949 mV | 0.750 mV | 0.821 mV (30 samples) |

The redraw removes every OVR error and every lost operating point, and it takes the count over the INL limit from 7 to 2 of 100. The INL spread falls less than the try of front-end-mismatch-contributors.md promised (sigma 0.085 against 0.096 LSB), and its mean by 0.04 LSB, so about 2 % of draws still exceed 0.6 LSB. CI's 20 samples lie close to the 100 (mean 0.379 against 0.392 LSB), so they are an ordinary set. The aim of no sample over 0.6 LSB in the 100 is not met. The next contributors after the folders are the gain-stage input pairs and the comparators' preamps (front-end-mismatch-contributors.md).

## Rerun on the keep-alive cells

The target ran once more on commit ec270c3, whose cells are those of the hard-overload fix (the gain stages' keep-alive resistors, the 30 uA overrange bleeders, 1.0 pF on LT9 to LT13; doc/notes/vce-hard-overloads.md) and whose frontend_dc and gain_offset start the gain stages' collector nodes a Vbe under VCAS. The command was `make mismatch_long` with seed 1009, so these are again new draws of a new netlist. It ran with signoff's default jobs on the 8-core AMD EPYC machine, with one converter8_fast run beside it for its first 13 minutes, in 53.5 minutes of wall time and 350 CPU minutes (user time of the make target, its `make build` included), and every run ended inside signoff's limit.

| figure | limit | keep-alive cells, 100 samples | the same cells, CI's 20 samples (CI run of commit d2338d9) |
| --- | --- | --- | --- |
| samples with figures | | 100 of 100, 100 of 100 | 20 of 20, 30 of 30 |
| peak DNL: mean, sigma, worst | 0.5 LSB | 0.340, 0.049, 0.471 LSB (sample 18) | 0.323, 0.048, 0.415 LSB (sample 5) |
| samples over the DNL limit | 0 | 0 | 0 |
| peak INL: mean, sigma, worst | 0.6 LSB | 0.387, 0.077, 0.602 LSB (sample 96) | 0.532 LSB worst (sample 8) |
| samples over the INL limit | 0 | 1 (0.6016 LSB, sample 96) | 0 |
| samples with D or OVR wrong at the eight points beyond full scale | 0 | 0 | 0 |
| gain-stage offset sigma | 1.0 mV | 0.777 mV | 0.777 mV (30 samples) |
| LSB over the samples | | 12.382 to 12.657 mV, sigma 0.062 mV | 12.455 to 12.712 mV |

Every operating point of the 200 runs converged, where one of the 100 draws on an earlier front end (sample 77) had lost it. One draw of 100 lies over the INL limit, by 0.002 LSB, against 2 of 100 on the redraw before the VCE fixes; the INL's mean and spread are those of the redraw (0.392 and 0.085 LSB then). The sample numbers are the run's own (signoff names them 10090001 to 10090100 for seed 1009).

## Rerun on the coarse quads' keep-alive cells

The target ran again on the tree of commit 8667e14, whose cells add the 108k keep-alive resistors on the four inner coarse quads' collector nodes (doc/notes/coarse-quad-keep-alive.md), in the clean clone of a whole `.ci/run` of the same cells (commit 7c2ea90) right after that run, with signoff's default jobs on the 8-core AMD EPYC machine. Two scratch frontend_dc runs of the span (doc/notes/span-temperature.md) shared the machine, on two to four jobs. It took 74.4 minutes of wall time and 419.4 CPU minutes (user and system time of the make target, with its `make build` and frontend_dc's two points at tt at -20 and 85 C, which the operating range's rows add). Seed 1009 draws anew on these cells.

| figure | limit | 100 samples, seed 1009 |
| --- | --- | --- |
| samples with figures | | 99 of 100 for frontend_dc, 100 of 100 for gain_offset |
| peak DNL: mean, sigma, worst | 0.5 LSB | 0.332, 0.052, 0.450 LSB (sample 82) |
| samples over the DNL limit | 0 | 0 |
| peak INL: mean, sigma, worst | 0.6 LSB | 0.368, 0.067, 0.589 LSB (sample 7) |
| samples over the INL limit | 0 | 0 |
| samples with D or OVR wrong at the eight points beyond full scale | 0 | 0 |
| gain-stage offset sigma | 1.0 mV | 0.777 mV |

Sample 20 has no figure. Its operating point failed through dynamic and true gmin stepping, source stepping and the transient operating point, which stopped with 'timestep too small' at xbias.xqr1d, the failure of doc/notes/frontend-dc-operating-point.md and doc/notes/operating-point-draws.md that the draws before the keep-alive cells had not shown. `signoff sim` therefore exited with an error and the make target stopped before its summary, so `tools/mismatch_long.py build/mismatch_long` was run by hand on the folders; it exits with status 1 for the sample without a figure. The cause of that draw's lost operating point has not been found, and it stands in signoff/pending. Over the 99 samples that converged every row holds with margin, and the INL spread is the narrowest of the four runs here.
