# Whole-converter operating point with self-heating

The first whole-converter transient at tt never reached its first time point. Dynamic and true gmin stepping and source stepping all failed, ngspice reported that its temperature limiting function received NaN, and the transient operating point stopped with 'timestep too small' at the bias reference (xbias.xqr1). The front end alone, with self-heating already off in its 3,072 input units, converged in about 5 s.

Cause: npn13G2's self-heating adds a thermal node to every device, and with about 440 more self-heated devices (comparators, clock buffer, folders, coarse channel, bias) the Newton iteration from zero current diverged. The kit's own notes warn that self-heating stalls at zero current.

Fix: every npn instance sets selft=0. No device heats by more than about 5 K: the model gives 11.4 kK/W for an Nx=1 device, so the clock driver heats by about 4.5 K when on and the folder tails by about 2 K at fast. The thermal time constant is about 5 ns, and the effect on any figure is small by hand estimate, but it has not been simulated. With it off, the operating point converges by true gmin stepping.
