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
