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

## Holds cut to the settling

The bench is a chain of ramps and holds, and with the 5 ns step its cost follows the simulated time. A run of the 31 us bench at each corner (ngspice -b, one thread, on run folders built from signoff's deck, extracted input core with its parallel units merged) wrote out VBH, VBL and every comparator's latch outputs (mn, mp, sn, sp). The time each needed after a step to stay within 0.1 mV (VBH, VBL) or 1 mV (latches) of its value at the end of the hold was as follows.

| state held | VBH | VBL | latches |
| --- | --- | --- | --- |
| full AVDD, after an AVDD ramp or a DVDD step | 0 to 13 ns | 0 to 23 ns | settled by the end of the step |
| AVDD at 1.4 V with IREF on | 0 to 138 ns at tt and fast, not settled after 0.5 us at slow | 0 to 353 ns at tt and fast, not settled at slow | settled by the end of the step |
| IREF off, or AVDD too low for the receiver's source | up to 500 ns, or not settled after 0.5 us | up to 500 ns, or not settled | within 58 ns |

Only the six holds at full AVDD are cut, from 1.0 or 0.5 us to 50 ns, twice the slowest settling there. Every ramp, and so every ramp rate, is kept, and so is every hold at or below 1.4 V.

The holds at 1.4 V stay because of the IREF pin. Once the receiver's source lets go, the pin (1.6 pF) discharges only through junction currents, to about 0.7 V and then by a few mV a microsecond, and VBH follows it at 30 to 40 mV. At the next IREF-on with AVDD at 1.4 V the VBH follower (xbias.xqf1) carries AVDD less VBH. That is the highest VCE of the late and reference_first orders at tt, and it was still rising by 4.5 and 17 mV a microsecond at the end of the two holds that set them. A shorter hold anywhere between an IREF-off and the next IREF-on would lower those two figures. At slow, the states at 1.4 V with IREF on are still settling after 0.5 us, because IREF creeps up as the receiver's source runs out of headroom. Whether longer holds there would move a figure has not been run.

| figure | corner | 31 us | 27.8 us |
| --- | --- | --- | --- |
| vce_max_v | tt | 1.365226 V | 1.365226 V |
| vce_early_v, vce_late_v, vce_reference_first_v | tt | 1.331899, 1.349793, 1.365226 V | 1.331899, 1.349793, 1.365226 V |
| vce_max_v | slow | 1.444171 V | 1.444171 V |
| vce_early_v, vce_late_v, vce_reference_first_v | slow | 1.444171, 1.443677, 1.443677 V | 1.444171, 1.443677, 1.443677 V |
| vce_max_v | fast | 1.425374 V | 1.425374 V |
| vce_early_v, vce_late_v, vce_reference_first_v | fast | 1.425374, 1.425346, 1.425346 V | 1.425374, 1.425346, 1.425346 V |
| time points | every corner | 6,368 to 6,369 | 5,728 to 5,729 |

The tt run of the 31 us bench is signoff's own deck for this copy, run again with the nodes written out. With the 0.25 V receiver swing tried for review finding R32 (see the note on the clock driver's VCE as the clock stops) the two benches again agreed to 1 uV at every corner, and `signoff sim signoff/slif.toml powerup --corner tt` printed the same tt figures for the short bench. At slow and fast the highest VCE of every order lies in an AVDD ramp, and at tt the early order's does too.

The cut removes 10 % of the time points and 7.5 % of the Newton iterations (17,312 to 16,018 at tt), because the points it removes are quiet ones. Run side by side at tt (ngspice -b, one thread, `rusage all`, on a machine with a load of 12 to 13 on its 8 cores), the 31 us bench took 178.0 s of user CPU time and the 27.8 us bench 171.9 s, 3.5 % less. Runs made apart on the same machine differed by up to 7 % either way with the load, so only the side-by-side pair measures the cut. The ramps, which are kept, are 18.4 us of the 27.8 us, and the holds at or below 1.4 V another 9.1 us.
