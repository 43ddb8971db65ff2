# converter_square at slow and 85 C under tighter step control

The span's redraw (commit d8fa2b7) moved converter_square's figures at slow silicon, 2.3 V and 85 C by up to 8.8 mV (vce_square_temperature_slow 1.2374 to 1.2462 V, vce_step_rise_temperature_slow 1.2340 to 1.2410 V, CI runs of commits 8667e14 and d8fa2b7). A copy of that point's run folder from the CI run of commit d8fa2b7, run by ngspice -b with trtol 0.25 in place of the deck's 0.5 and nothing else changed, gave:

| figure | trtol 0.5 (CI) | trtol 0.25 | change |
| --- | --- | --- | --- |
| vce_square_v | 1.24620 V | 1.24788 V | +1.68 mV |
| vce_step_rise_v | 1.24098 V | 1.23955 V | -1.43 mV |
| sampled codes | | | the same |

So at this point the figures are not converged to the project's 1 mV: they move by 1.4 to 1.7 mV, 250 mV under the 1.5 V limit. The same check on converter_overload at slow and 85 C moved its three VCE figures by at most 0.45 mV and left its codes as they were. Cause not found, and no other point that the redraw moved by more than 1 mV was checked; it stands in signoff/pending (vce_step_control_slow_hot).
