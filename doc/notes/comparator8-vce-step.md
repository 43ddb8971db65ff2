# comparator8's highest VCE at tt under tighter step control

Failure: the step check of SLIF8's second sizing ran comparator8 (copies of the CI run folders of commit 8f7c840, ngspice -b on one thread, only the option line changed) with tighter step control. At slow and fast every figure held, but at tt the highest VCE rose with every tightening, so the bench's figure there is not converged in time step:

| corner | bench's options (trtol 7) | trtol = 1 | trtol = 0.5 |
| --- | --- | --- | --- |
| tt | 1.18420 V, delay 0.66910 ns | 1.19073 V, 0.66811 ns | 1.19428 V, 0.66801 ns |
| slow | 1.23877 V, 0.75075 ns | 1.23905 V, 0.75055 ns | 1.23902 V, 0.75030 ns |
| fast | 1.35240 V, 0.59984 ns | 1.35309 V, 0.59872 ns | 1.35318 V, 0.59844 ns |

Every run made no wrong decision; the AVDD current moved by at most 0.002 %, and the largest forward base-collector bias by at most 2.5 mV. The figure at tt is the one that the first sizing gave too (1.18421 V in the CI run of commit cf2d3f7), so the second sizing did not move it; the check found it.

Cause: not found. The peak at tt is narrower than the steps that the bench's pacer (8 ps wide, 35 ps into every clock edge) leaves elsewhere in the cycle; which device and instant carry it was not read.

Fix: not made. The row (vce_comparator8, 1.5 V) keeps about 300 mV of margin at the highest reading, and the open item stands in signoff/pending (slif8_step:vce_comparator8) until a setting is found under which a tighter one moves the figure by less than 1 mV.
