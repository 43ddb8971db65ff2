# Front-end DC sweeps with mismatch that do not start

In the sign-off run of commit 7e0556e, 7 of the 20 fixed-seed mismatch samples of frontend_dc (samples 2, 8, 12, 13, 15, 18 and 19) stopped before the sweep: dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with 'timestep too small'. With the overrange comparators added, sample 3 stopped in the same way (`signoff sim signoff/slif.toml frontend_dc --corner tt --samples 20`), with the transient operating point naming xbias.xqr1. The nominal runs converge only by true gmin stepping.

Cause: the operating point has little margin, and the mismatch draws push it over. The slave latches were the first suspect, because with the clock held each one has three DC solutions. In the nominal solution every slave sits at its middle, metastable solution (sn - sp about -33 uV), and the sweep still runs, so the free latches alone do not stop it. These tries on sample 3, each an operating point at -0.6 V, did not converge:

| try | result |
| --- | --- |
| .nodeset on every slave's sn and sp (one stable state) | gmin and source stepping fail; the same nodesets also stop the nominal run |
| .nodeset on the bias lines, IREF and the bias loop's inner nodes | gmin and source stepping fail |
| .nodeset on all 816 nets with a transistor or capacitor, from the nominal solution | the first iteration and dynamic gmin stepping fail |
| operating point at 0 V in place of -0.6 V | gmin and source stepping fail |
| itl1=500 | gmin and source stepping fail |
| gminsteps=100, gminfactor=2, srcsteps=100 | fails |
| transient operating point alone (optran), with and without a supply ramp | stops at once with NaN node voltages |

Note that under KLU a .nodeset on a net that only rppd devices touch (for example a coarse stage's common-mode node) is refused, because the OSDI resistor leaves no diagonal entry for it.

Fix: frontend_dc sets `.option rshunt=1e10`, a 10 Gohm resistor from every node to ground. With it sample 3 converges by true gmin stepping. The shunt draws at most 0.3 nA a node, far below any current that sets a measured level (0.2 nA against 100 uA at IREF). It does not choose the slaves' states either, and they end latched or metastable from sample to sample. That does not reach the measurement, because with CLKP low the slave's input pair has no tail current and so does not load the master, whose outputs give the transition levels.

## gain_offset after the bias cell's power-up changes

With the reference diodes and the VCAS divider in the bias cell, sample 7 of the 30 gain_offset samples stopped at its operating point ('Transient op failed'), where all 30 had converged before. Adding devices changes the order in which the mismatch is drawn, so this does not show that the diodes cause it.

Fix: gain_offset takes the same 10 Gohm node shunt as frontend_dc. All 30 samples then converge, with an offset sigma of 0.55 mV.
