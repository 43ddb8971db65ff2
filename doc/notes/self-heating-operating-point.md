# Whole-converter operating point with self-heating

The first whole-converter transient at tt never reached its first time point. Dynamic and true gmin stepping and source stepping all failed, ngspice reported that its temperature limiting function received NaN, and the transient operating point stopped with 'timestep too small' at the bias reference (xbias.xqr1). The front end alone, with self-heating already off in its 3,072 input units, converged in about 5 s.

Cause: npn13G2's self-heating adds a thermal node to every device, and with about 440 more self-heated devices (comparators, clock buffer, folders, coarse channel, bias) the Newton iteration from zero current diverged. The kit's own notes warn that self-heating stalls at zero current.

Fix: every npn instance sets selft=0. No device heats by more than about 5 K: the model gives 11.4 kK/W for an Nx=1 device, so the clock driver heats by about 4.5 K when on and the folder tails by about 2 K at fast. The thermal time constant is about 5 ns, and the effect on any figure is small by hand estimate, but it has not been simulated. With it off, the operating point converges by true gmin stepping.

## Self-heating in the input core, with Gear integration

The drawn input core's extracted netlist carries no selft=0, so the converter must run with self-heating on in its 3,138 devices. Each attempt below is a scratch copy of converter_sine with selft=0 removed from input_core alone, run on one thread over the stated time.

| attempt | corner and settings | result |
| --- | --- | --- |
| 1 | tt, Gear, clock running, and again with the clock held | stopped at 0.445 ns at xbias.xqr1 in both |
| 2 | tt, trapezoidal | ran its 10 ns; the trapezoidal rule stops at fast anyway (gear-timestep.md) |
| 3 | tt, Gear with reltol=1e-4 | ran 40 ns in 345 s of analysis time, which projects to about 98 minutes for the whole sine, past its 90-minute limit |
| 4 | fast, the extracted netlist, Gear, slaves held by .ic | the operating point took 11.5 CPU minutes (the temperature limit received NaN during dynamic gmin stepping, then true gmin stepping converged); stopped there to free the machine |
| 5 | tt, Gear, slaves held by .ic | ran 60 ns: 2,385 time points and 243 s of analysis time, in line with the same run without self-heating; the operating point again needed true gmin stepping after the NaN |

Cause of attempt 1: not self-heating. The same stop at 0.35 to 0.45 ns appeared at fast without it, and came from slave latches that the operating point had left at their metastable solution (review finding R23). With every slave held in one stable state for the operating point (attempt 5), the self-heated core runs at the same cost as the cool one.

Closed for the input core: self-heating is now on in input_core's schematic as in its extracted netlist, and signoff/slif.toml simulates the extracted core in every bench. converter_sine and converter_ramp ran to their end at tt, slow and fast with it (commit 194dce4, one `signoff sim` a bench and corner); five of the six operating points again pass through the NaN to true gmin stepping, and the slow ramp's converges by dynamic gmin stepping. One frontend_dc mismatch sample then failed its operating point until the ladder taps got starting levels (frontend-dc-operating-point.md). The other cells keep selft=0.
