# Whole-converter operating point with self-heating

The first whole-converter transient at tt never reached its first time point. Dynamic and true gmin stepping and source stepping all failed, ngspice reported that its temperature limiting function received NaN, and the transient operating point stopped with 'timestep too small' at the bias reference (xbias.xqr1). The front end alone, with self-heating already off in its 3,072 input units, converged in about 5 s.

Cause: npn13G2's self-heating adds a thermal node to every device, and with about 440 more self-heated devices (comparators, clock buffer, folders, coarse channel, bias) the Newton iteration from zero current diverged. The kit's own notes warn that self-heating stalls at zero current.

Fix: every npn instance sets selft=0. No device heats by more than about 2 K (the Nx=4 clock followers at 0.5 mW, with the model's 3.3 kK/W), which moves a Vbe by about 4 mV, common to both sides of every pair. With it off, the operating point converges by true gmin stepping.
