# Front-end DC sweeps with mismatch that do not start

In the sign-off run of commit 7e0556e, 7 of the 20 fixed-seed mismatch samples of frontend_dc (samples 2, 8, 12, 13, 15, 18 and 19) stopped before the sweep: dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with 'timestep too small'. The nominal runs at tt, slow and fast and the other 13 samples converged by true gmin stepping. In the run before, with the same circuit less the bias decoupling capacitors, other samples converged, because adding devices changes the order in which the mismatch is drawn.

Cause: not found. The operating point of the whole converter with its clock held converges only by true gmin stepping even without mismatch, so it has little margin, and some draws push it over.

Fix: none yet. Starting voltages (.nodeset) on VBH, VBL, VCAS, IREF and the ladder taps, or a staged operating point, are the next tries. The two mismatch rows stay pending with the figures of the samples that ran.
