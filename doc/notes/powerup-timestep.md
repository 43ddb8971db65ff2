# Power-up transient stopping as the bias comes up

The powerup testbench stops with 'timestep too small' at the typical and fast corners, and ngspice names the VBH reference (xbias.xqr1, or its collector diode xbias.xqr1d) as the device in trouble. Most stops fall where VBH first turns the reference on, with AVDD between 1.2 and 1.6 V during a ramp, or with IREF enabled at AVDD = 1.4 V. The last steps before a stop show no fast movement on any saved node, and the log shows 'singular matrix' warnings at an internal node of an input-core rppd resistor (xcore.xrea2_1, node #i1).

Each run below is of the whole converter with the present bias cell, gear integration and a 50 ns maximum step unless the row says otherwise, up to its first stop.

| change | stop |
| --- | --- |
| none | 2.29 us at tt, 9.59 us at fast, 26.1 us of 31 at slow |
| trapezoidal integration | 2.12 us at fast, 5.43 us at slow |
| 10 ns maximum step | 9.60 us at fast |
| maxord=1, gmin=1e-10 or rshunt=1e8 | 2.13, 5.82 and 1.87 us at fast |
| trapezoidal with reltol=3e-3 | 1.88 us at fast |
| trtol=1 | 2.31 us at tt |
| 200k from IREF to AVDD in the receiver model | 2.29 us at tt |
| the input common mode taken from REFT | 2.20 us at tt |
| the clock pins 0.3 V apart from the start | 2.10 us at tt |
| 40k across the reference's collector diode, or 1k in series with it | 1.87 us at fast, 2.29 us at tt |

With the first bias cell (4k collector resistors, compensation capacitor to VSS) the runs stopped at 2.1 to 2.4 us at tt and fast whatever the integration method, step (down to 5 ns), solver (KLU or sparse), rshunt=1e10 or IREF model (an ideal source with no headroom limit). Parts of the converter alone run through the first 4 us at tt with the present cell: the bias with the input core, folders, ring and coarse channel, and the bias with the clock buffer and the 19 comparators on resistor-loaded inputs. Only the whole converter stops.

Until commit 20c0989 the slow-corner run passed through every order and the tt and fast runs stopped; the cause had not been found.

## With the extracted input core

Each run below is a scratch copy of the powerup bench at tt on the extracted input core with self-heating on (commit 65ee8d3 and after), up to its stop.

| change | result |
| --- | --- |
| none (50 ns maximum step) | stops at 2.316 us, AVDD = 1.645 V, 'trouble with' a gain-stage cascode (xcore.xqcp9) |
| 1 uA drawn from one side of every slave latch, so that no slave starts metastable | stops at 2.316 us as before; the slaves sat within nanovolts of balance without it and begin to regenerate only just before the stop, so they are not its cause |
| input common mode held 0.4 V below 0.9 x AVDD, so the input pairs never saturate | stops earlier, at 2.116 us |
| 1 ns maximum step, from 2.2 to 2.4 us | runs through; no node moves by more than 12 mV in a nanosecond there (a comparator's mirror output is the fastest) |
| 5 ns maximum step over the whole 31 us | runs to the end at tt, slow and fast, in 8 to 10 minutes on a loaded machine |

Cause, as far as these runs show: the step. The likeliest reading, not shown directly, is that with up to 50 ns a step Gear accepted a long step as AVDD passed about 1.6 V onto a point from which no shorter step converged; nothing in the circuit moves fast there. The saturated input pairs and the metastable slaves are each real at that moment but neither causes the stop.

Fix: the bench steps by at most 5 ns. Its figures are in the README.
