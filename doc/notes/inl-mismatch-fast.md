# INL over the mismatch set at the fast corner

The specification's DNL and INL rows over the mismatch set run at tt, and its nominal rows run at every corner without mismatch. The model's 200 draws of `make model_mismatch` put the peak INL at fast at 0.613 LSB on average with 116 of the 200 draws over 0.6 LSB (doc/model.md), because the systematic INL at fast is already 0.48 LSB on transistors. So the fast corner was run on transistors with mismatch.

`signoff sim signoff/slif.toml frontend_dc --corner fast --samples 20` (the run of `make mismatch_fast`, on the tree of this note, extracted core and every cell unit by unit, CI's fixed seeds) gave these figures, summarised by `tools/mismatch_long.py --frontend-only`. It took 24 minutes of wall time and 63 CPU minutes on three cores.

| figure at fast | transistors, 19 of 20 samples | model, 200 draws |
| --- | --- | --- |
| peak INL, mean and sigma | 0.674 and 0.144 LSB | 0.613 and 0.089 LSB |
| peak INL, worst | 0.980 LSB (sample 15) | 0.893 LSB |
| samples over 0.6 LSB of INL | 14 of 19 | 116 of 200 |
| peak DNL, mean and worst | 0.473 and 0.658 LSB (sample 14) | 0.444 and 0.785 LSB |
| samples over 0.5 LSB of DNL | 7 of 19 | 49 of 200 |
| D or OVR wrong beyond full scale | 0 of 19 | |
| without mismatch | INL 0.482 LSB, DNL 0.336 LSB | INL 0.486 LSB, DNL 0.384 LSB |

Sample 8 lost its operating point at the start of the sweep (dynamic and true gmin stepping and source stepping failed, then the transient operating point stopped with 'timestep too small' at the VBH reference's diode, xbias.xqr1d), so it has no figure and the run exits with status 1. With the VBH reference diode's emitter started near its tt level sample 8 converged, with a peak DNL of 0.4345 LSB, a peak INL of 0.4142 LSB and no OVR error, but sample 6 then failed, so that start is not landed (the note Operating points that depend on the mismatch draw).

Cause: the mismatch adds about 0.2 LSB to a systematic INL that is 0.48 LSB at fast against 0.20 LSB at tt. The systematic part comes from the fold's shape at fast, the same that the folder_linearity and folder_knee rows miss (4.0 % and 65 mV at fast, doc/notes/folder-knee-attempts.md). The transistors spread wider than the model, which draws no mismatch in the coarse channel, the ring, the bias or the stages' tails and loads beyond gain_offset's crossing.

Not fixed: most parts at fast would break the 0.6 LSB INL and 0.5 LSB DNL limits that the specification sets at tt. No row of the specification judges this corner with mismatch, so CI does not fail on it. Closing it needs the systematic INL at fast taken down, which is the front-end linearity work of the pending folder rows, and the lost operating point at fast found and removed as R43's was at tt. The datasheet states the figure.

## The redrawn front end at slow and fast

The redraw with the 0.20 V common-mode drop, VCAS from REFT and 60.1 pF of tap decoupling, the folder tails on rsil with 339 ohm of degeneration (doc/notes/edge-transitions-temperature.md) and the 100k paths across the bias references' diodes (doc/notes/operating-point-draws.md) moves every mismatch draw, so CI's fixed seeds give a new set. `make mismatch_fast` and `make mismatch_slow` run it at fast and slow as rows of signoff/long/slif_long.toml, with the limits that the specification sets over the mismatch set at tt. The runs below are the targets' own two commands, run by hand with three jobs each on commit e8bb6d3, side by side with each other and with gain_offset's 100 draws at tt on two more cores. That commit still had 600 ohm in every folder tail's collector, which was taken out afterwards because it lost operating points (doc/notes/folder-tail-series-resistor.md). The resistors carry mismatch draws, so the landed circuit has another set, and the two targets have not been run on it.

| figure | fast, 20 samples | slow, 20 samples |
| --- | --- | --- |
| samples with figures | 20 of 20 | 17 of 20 (samples 12, 15 and 16 lost their operating point) |
| peak DNL: mean, sigma, worst | 0.373, 0.050, 0.462 LSB (sample 7) | 0.364, 0.027, 0.416 LSB (sample 17) |
| samples over 0.5 LSB of DNL | 0 | 0 of 17 |
| peak INL: mean, sigma, worst | 0.546, 0.129, 0.874 LSB (sample 18) | 0.452, 0.075, 0.604 LSB (sample 13) |
| samples over 0.6 LSB of INL | 5 (samples 18, 7, 1, 11 and 16: 0.874, 0.757, 0.711, 0.665 and 0.608 LSB) | 1 of 17 (sample 13, 0.604 LSB) |
| D or OVR wrong beyond full scale or in the decoded codes | 0 | 0 of 17 |
| without mismatch | INL 0.373 LSB, DNL 0.228 LSB | INL 0.364 LSB, DNL 0.216 LSB |
| wall time and CPU of the run | 17.5 minutes, 41.8 CPU minutes | 38.5 minutes, 101.4 CPU minutes |

At fast the count over the INL limit falls from 14 of 19 to 5 of 20 and over the DNL limit from 7 to 0, and no operating point is lost. At slow three samples lost their operating point (doc/notes/operating-point-draws.md), so the slow rows are not measured in them. The aim of no sample over a limit is not met: the systematic INL at fast is still 0.373 LSB, and mismatch adds about 0.17 LSB on average. The rows inl_mismatch_fast and inl_mismatch_slow stand in the pending list with these figures. Note that with `--corner fast` signoff prints the slow rows too, on the fast runs, so you read each corner's rows from its own target.

## The landed circuit at slow and fast

The landed front end differs from commit e8bb6d3 by the folder tails' series resistors and the VBL reference's 100k, both taken out, and by the VBH reference resistors 0.17 % shorter (doc/notes/overrange-beyond-full-scale.md), so CI's fixed seeds draw the set of the CI run that the README records. The runs below are the two targets' own commands, run by hand on commit aaf31d6 with four and three jobs side by side, beside gain_offset's 100 draws on one more core, after `make build`.

| figure | fast, 20 samples | slow, 20 samples |
| --- | --- | --- |
| samples with figures | 20 of 20 | 20 of 20 |
| peak DNL: mean, sigma, worst | 0.408, 0.082, 0.603 LSB (sample 17) | 0.373, 0.032, 0.418 LSB (sample 6) |
| samples over 0.5 LSB of DNL | 2 (samples 17 and 6: 0.603 and 0.523 LSB) | 0 |
| peak INL: mean, sigma, worst | 0.562, 0.085, 0.699 LSB (samples 13 and 15) | 0.437, 0.041, 0.501 LSB (sample 20) |
| samples over 0.6 LSB of INL | 8 (samples 13, 15, 9, 7, 14, 4, 10 and 17: 0.699, 0.699, 0.666, 0.634, 0.619, 0.612, 0.604 and 0.603 LSB) | 0 |
| D or OVR wrong beyond full scale or in the decoded codes | 0 | 0 |
| without mismatch | INL 0.375 LSB, DNL 0.231 LSB | INL 0.359 LSB, DNL 0.216 LSB |
| wall time and CPU of the run | 19.9 minutes, 50.0 CPU minutes | 31.3 minutes, 100.8 CPU minutes |

Every operating point converged at both corners. The slow rows of signoff/long/slif_long.toml are met. At fast the aim of no sample over a limit is not met: the systematic INL at fast is 0.375 LSB, and mismatch adds about 0.19 LSB on average. Sample 17's worst code is code 1, 0.603 LSB wide, so its DNL and INL miss at the edge transition. The same set drawn on commit e8bb6d3 had 5 samples over 0.6 LSB of INL and none over 0.5 LSB of DNL: the two are different draws on circuits that differ by those resistors, so their counts do not compare the circuits. The rows inl_mismatch_fast and dnl_mismatch_fast stand in the pending list with these figures. The same fast run on commit 442aef0, whose frontend_dc also set itl2 = 500 (doc/notes/operating-point-draws.md), gave every one of these figures again.

## The cells of the VCE fix at slow and fast

The VCE fix beyond full scale (doc/notes/vce-beyond-full-scale.md, attempt 3) adds the VCAS limiter to the bias cell and the bleeders to the coarse cell, so CI's fixed seeds draw a new set again. The two targets' own commands were run on commit d3c6d78 side by side with four jobs each (`signoff sim signoff/long/slif_long.toml frontend_dc --corner slow|fast -j 4`, then `tools/mismatch_long.py --frontend-only`, after one `make merged`), extracted core and every cell unit by unit:

| figure | fast, 20 samples | slow, 20 samples |
| --- | --- | --- |
| samples with figures | 20 of 20 | 19 of 20 (sample 20 lost its operating point) |
| peak DNL: mean, sigma, worst | 0.408, 0.081, 0.556 LSB (sample 14) | 0.359, 0.055, 0.493 LSB (sample 16) |
| samples over 0.5 LSB of DNL | 3 (samples 14, 16 and 15: 0.556, 0.539 and 0.526 LSB) | 0 of 19 |
| peak INL: mean, sigma, worst | 0.578, 0.101, 0.867 LSB (sample 16) | 0.450, 0.077, 0.630 LSB (sample 17) |
| samples over 0.6 LSB of INL | 8 (samples 16, 18, 8, 11, 4, 15, 6 and 13: 0.867, 0.687, 0.647, 0.643, 0.632, 0.620, 0.620 and 0.614 LSB) | 2 of 19 (samples 17 and 14: 0.630 and 0.6003 LSB) |
| D or OVR wrong beyond full scale or in the decoded codes | 0 | 0 of 19 |
| without mismatch | INL 0.382 LSB, DNL 0.239 LSB | INL 0.365 LSB, DNL 0.219 LSB |
| wall time and CPU of the run | 36.9 minutes, 108.8 CPU minutes (user time of the command) | 62.9 minutes, 215.4 CPU minutes |

The two ran at once on the 8-core machine, so each run's wall time reads long, and the CPU figures include signoff's own preparation. Sample 20 at slow lost its operating point at the sweep's start: every stepping method failed and the transient operating point stopped with 'timestep too small', ngspice naming the VBH reference's diode xbias.xqr1d, as the converter decks' operating point at tt did before they were given the bias cell's levels as a starting guess. A copy of sample 20's deck with that starting guess added (the bias cell's levels at tt) failed the same way after 5.2 minutes, so the guess that serves the converter decks does not serve this draw, and frontend_dc was left without it.

The slow rows, met on commit aaf31d6's draws (peak INL 0.501 LSB), are missed on this set: two samples lie over 0.6 LSB of INL, and sample 20 gives no figure. On the new set the slow INL's mean is 0.450 LSB with a sigma of 0.077 LSB, so the worst of 20 samples is expected near 0.59 LSB (mean plus 1.87 sigma), only 0.01 LSB inside the limit, where aaf31d6's set spread less (mean 0.437, sigma 0.041 LSB). The slow INL has little margin on either set. At fast the counts are those of aaf31d6's set (8 over the INL limit, 3 against 2 over the DNL limit), with a worse worst sample (0.867 against 0.699 LSB). Both stay in signoff/pending with these figures.


## The keep-alive cells at slow and fast

The hard-overload fix (doc/notes/vce-hard-overloads.md) adds the gain stages' keep-alive resistors to the drawn core and doubles the overrange bleeders, so CI's fixed seeds draw a new set once more. The two targets' commands were run on commit 41e4954 (the cells of commit 78a3e09, whose frontend_dc deck also starts the collector nodes a Vbe under VCAS) side by side with four jobs each, after one `make build`, with other runs beside them for part of the time (copies of a frontend_dc folder, clock_stopped at tt, converter decks at fast and commit 8085171's converter_sine, up to 12 simulator runs on the 8 cores, none at nice), extracted core and every cell unit by unit: `signoff sim signoff/long/slif_long.toml frontend_dc --corner slow|fast -j 4 --out build/mismatch_slow|fast`, then `tools/mismatch_long.py --frontend-only`. Every run ended inside signoff's 20-minute limit.

| figure | fast, 20 samples | slow, 20 samples |
| --- | --- | --- |
| samples with figures | 20 of 20 | 20 of 20 (sample 20 converges now) |
| peak DNL: mean, sigma, worst | 0.371, 0.072, 0.522 LSB (sample 2) | 0.365, 0.041, 0.466 LSB (sample 5) |
| samples over 0.5 LSB of DNL | 1 (sample 2: 0.522 LSB) | 0 |
| peak INL: mean, sigma, worst | 0.542, 0.089, 0.746 LSB (sample 5) | 0.487, 0.071, 0.638 LSB (sample 1) |
| samples over 0.6 LSB of INL | 3 (samples 5, 17 and 19: 0.746, 0.702 and 0.682 LSB) | 3 (samples 1, 8 and 9: 0.638, 0.624 and 0.614 LSB) |
| D or OVR wrong beyond full scale or in the decoded codes | 0 | 0 |
| without mismatch | INL 0.385 LSB, DNL 0.242 LSB | INL 0.363 LSB, DNL 0.218 LSB |
| wall time and CPU of the command | 35.1 minutes, 86.4 CPU minutes (user and system time, with the `make build` before it) | 46.4 minutes, 135.8 CPU minutes |

Against commit d3c6d78's set, the fast corner has fewer samples over both limits (3 against 8 over the INL limit, 1 against 3 over the DNL limit) and a lower worst (0.746 against 0.867 LSB); the slow corner keeps its DNL, now gives a figure in every sample, and has 3 samples over 0.6 LSB of INL where that set had 2 of 19. The slow INL's mean rose from 0.450 to 0.487 LSB with about the same spread, so the worst of 20 is expected near 0.62 LSB, just over the limit. At both corners the margin is set by the systematic INL (0.363 and 0.385 LSB, inl_corners) with the mismatch on top, as before. Both sets stay in signoff/pending with these figures.
