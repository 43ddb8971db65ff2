# ENOB at tt against the model, code by code

converter_sine gives 5.66 bits at tt (SNDR 35.82 dB), below slow (5.79) and fast (5.88) and below the first cut's 6.08, although the static DNL and INL at tt are the smallest of the three corners. The model was run on the same input (26.5625 MHz, 17 cycles in 128 samples, 0.78 V pp, starting at its negative peak) with the tt parameters of its own bench, and its 128 codes were compared with the transistors' sample by sample:

    python3 model/converter_sine.py --corner tt --transistor SAMPLED_CODES

| run | SNDR | ENOB |
| --- | --- | --- |
| converter_sine at tt, transistors, unit netlist (ngspice run of the CI deck of commit 6e944d2) | 35.82 dB | 5.658 |
| the same on the merged netlist (`signoff sim`, commit bb93308) | 35.82 dB | 5.658, the same 128 codes |
| model at tt | 37.33 dB | 5.908 |
| converter_sine at slow, transistors, merged netlist (whole CI run of commit 84bd62d) | 36.63 dB | 5.792 |
| model at slow | 37.03 dB | 5.859 |
| converter_sine at fast, transistors, merged netlist (same CI run) | 37.15 dB | 5.879 |
| model at fast | 38.28 dB | 6.067 |

At tt 37 of the 128 codes differ, each by one code, 0.54 codes rms and +0.008 on average. The differences go both ways, and none lies at a coarse boundary (codes 15/16, 31/32, 47/48), so no sample shows a late comparator, coarse and fine bits out of step or a bubble that the encoder keeps: every transistor code is within one code of the model's. A sine fitted to the transistor codes has an amplitude of 31.20 codes and residuals of 0.36 codes rms, with the residual's mean at -0.09, -0.05, +0.06 and +0.07 codes for codes 4k, 4k + 1, 4k + 2 and 4k + 3. In the model the sampling instant lies about 67 ps early and the amplitude 0.7 % low against the transistors (a reading made while the model was built, not repeated here).

Cause: not found. The differences are one-code decisions near transitions, spread over the whole range, which points to a small timing or gain difference between model and circuit rather than a fault that the encoder or a comparator makes, so nothing was changed in the circuit. At slow 33 codes differ and at fast 30, again each by one code (0.51 and 0.48 codes rms, -0.008 and 0.000 on average), so the model leads the transistors by 0.4 dB at slow, 1.1 dB at fast and 1.5 dB at tt. The gap is largest at tt, where the transistors' ENOB is lowest, but no sample at any corner points to a fault that the encoder or a comparator makes.
