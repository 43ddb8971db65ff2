# SLIF8's transient figures under tighter step control, second sizing

Each run is a copy of a run folder of the second sizing (the CI run of commit 8f7c840, its `signoff sim` runs and make slif8_points), ngspice -b on one thread, with one setting tightened and the rest the same. The converter decks run at the trtol of 1 that ngspice sets for d_cosim, and the copies at 0.5; clock8_stopped runs at trtol = 1, and its copies at 0.5; powerup8's maximum step is 5 ns, and its copies' 2 ns.

| bench, point | VCE, deck's options | VCE, tighter | codes |
| --- | --- | --- | --- |
| converter8_short, tt (CI) | 1.408096 V | 1.408132 V (+0.04 mV) | 1 of 32 differs by one code (sample 25, 151 against 150); ENOB 6.764 against 6.811 |
| converter8_short, slow | 1.278369 V | 1.278874 V (+0.50 mV) | the same 32; ENOB 6.219 |
| converter8_fast, tt (make slif8_fast) | 1.438340 V | 1.438492 V (+0.15 mV) | 8 of 32 differ; ENOB 3.782 against 3.656, third harmonic -28.32 against -28.07 dBc |
| clock8_stopped, every corner's supply at -20 C and 85 C | 1.18200 to 1.42896 V | within 0.10 mV of each | VBH deviation within 0.002 mV as before |
| powerup8 at tt, slow and fast at -20 C, and at tt and slow at 85 C (the point at fast and 85 C stops, doc/notes/powerup8-hot-timestep.md) | 1.43099 to 1.45497 V | within 0.11 mV of each (1.45495 V at slow and -20 C) | |

Every VCE figure holds within 1 mV. The codes of the two short sines at tt do not hold, so enob8_short's 6.811 bits and converter8_fast's 3.656 bits are not converged in time step by the project's rule; the tighter runs still meet the 6.5-bit row (6.764). The figures at tt before the second sizing were not checked this way, so whether the first sizing's held is not known. Both stand in signoff/pending (slif8_step:enob8_short, slif8_step:enob8_fast) until a setting is found under which a tighter one leaves the codes as they are. comparator8's VCE at tt is in doc/notes/comparator8-vce-step.md.
