# Clock receiver swing and drop

This change gives the clock receiver pair (xqr1, xqr2) 0.82k loads, a 0.25 V swing at its 300 uA tail, under a shared 1.67k drop from AVDD. The smaller swing takes the clock driver's VCE peak down, and the larger drop gives part of that back so that the receiver itself keeps its margin at 2.7 V and -20 C. It passed every VCE row with at least 37 mV of margin in a whole `.ci/run`. It was first taken out again, because no set of frontend_dc's starting levels that was tried held that bench's operating point in every run with it, and it is landed now with the clock buffer's held levels among those starting levels (see the end of this note).

## Cause

With the clock stopped, the off driver (xqd1 or xqd2) holds its collector at AVDD while its emitters follow the higher receiver output. As the pins become equal, the output that was high falls to its balanced level before the driver's collector moves, so for about 30 ps the driver sees the shared drop, its own Vbe and most of half the receiver swing (doc/notes/clock-driver-stopped-vce.md). With the step options of the step study (doc/notes/transient-step-study.md) the clock_stopped bench read 1.502 V at slow with the 0.35 V swing, over the specification's 1.5 V.

The receiver and the driver are in series between AVDD and the receiver's emitters, so the shared drop moves VCE from one to the other. The smaller swing alone took the driver down but raised the receiver pair to 1.482 V in the clock_buffer bench at fast and -20 C (1.476 V before), so 20 mV of drop moved from the receiver to the driver.

## Change

| device | before | after |
| --- | --- | --- |
| xrr1, xrr2 (receiver loads) | rppd w=1u l=4.22u, 1.15k, 0.35 V swing | rppd w=1u l=2.90u, 0.82k, 0.25 V swing |
| xrr0 (shared drop) | rppd w=1u l=5.98u, 1.61k, 0.48 V | rppd w=1u l=6.24u, 1.67k, 0.50 V |

Both changes keep every instance and only change lengths, so the fixed-seed mismatch set draws the same values as before for every other device. The 0.25 V swing still switches the driver's 400 uA fully at 85 C (doc/notes/clock-driver-stopped-vce.md).

Three operating points failed with the smaller swing and were given starting levels:

- clock_stopped at fast failed its operating point (dynamic and true gmin stepping, source stepping and the transient operating point all failed) until the ladder taps got their nominal levels as a .nodeset, as frontend_dc has.
- bias_loop's four ac operating points failed at tt until each slave latch got a state (one node a latch) and the taps their nominal levels as a .nodeset. With them the margins are those of before at every corner.
- folder_knee's sweep failed its first point at fast, with the slave latches' nodesets of before and with the taps' levels added to them, and converged with the taps' levels alone. With the taps' levels alone the linearity error is 5.7500008, 9.4833850 and 3.9636035 % at tt, slow and fast, against 5.7500008 and 9.4833850 % with the slaves' nodesets at tt and slow and 3.9636026 % with the landed cell and bench at fast, and the knee is 62.956, 60.408 and 66.036 mV as before.

With the fault patch tests/faults/clock_receiver_drop.patch changed to type the 6.24 um drop as 0.624 um, the clock_buffer bench read 1.623 V at tt.

## Figures

Every figure below is from ngspice -b on one thread, in run folders written as signoff writes them, with the extracted input core (merged units, or unit by unit for frontend_dc) and the other cells' schematics, and with the benches' step options. "Before" is the landed cell with the same options (doc/notes/transient-step-study.md and the CI run of commit 8b469b8 for the rows that the step study did not change).

| figure | corner | before | after |
| --- | --- | --- | --- |
| clock_stopped vce_max_v | tt, slow, fast | 1.4533, 1.5022, 1.4297 V | 1.4142, 1.4624, 1.4297 V |
| clock_stopped vbh_deviation_mv | tt, slow, fast | 0, 0.001, 0 | 0, 0.001, 0 |
| clock_buffer vce_max_v | tt at 27, -20 and 85 C | 1.4234, 1.4683, 1.3715 V | 1.3808, 1.4219, 1.3248 V |
| clock_buffer vce_max_v | slow at -20 and 85 C | 1.4725, 1.3825 V | 1.4247, 1.3312 V |
| clock_buffer vce_max_v | fast at -20 and 85 C | 1.4756, 1.3764 V | 1.4630, 1.3766 V |
| comparator vce_max_v | tt, slow, fast | 1.4226, 1.4719, 1.3676 V | 1.3805, 1.4244, 1.3629 V |
| comparator delay_ns | tt, slow, fast | 0.644, 0.720, 0.590 | 0.643, 0.723, 0.590 |
| comparator errors | tt, slow, fast | 0 | 0 |
| powerup vce_max_v | tt, slow, fast | 1.37, 1.44, 1.43 V | 1.3652, 1.4442, 1.4254 V |
| bias_loop phase_margin_deg | tt, slow, fast | 76.49, 79.29, 73.36 | 76.49, 79.29, 73.36 |
| frontend_ac bw_ghz | tt, slow, fast | 0.43, 0.38, 0.48 | 0.428, 0.379, 0.480 |
| frontend_ac coarse_delay_diff_ps | tt, slow, fast | 270, 287, 258 | 270.1, 286.8, 257.8 |
| frontend_noise input_noise_uv | tt, slow, fast | 59.7, 53.8, 66.6 | 59.73, 53.83, 66.59 |
| model sndr_db | tt, slow, fast | 33.44, 32.02, 34.79 | 33.435, 32.043, 34.785 |
| model enob_nyquist | tt, slow, fast | 5.23, 5.00, 5.47 | 5.235, 4.997, 5.462 |
| model transition_error_lsb | tt | 0.061 | 0.0614 |

The clock_stopped run at slow gave 1.46237 V with the pacer's capacitor tripled (0.3 pF), against 1.46236 V with the bench's, and the first 40 ns of converter_sine at slow gave 1.42704 V with a 0.3 pF pacer against 1.42791 V with the bench's 0.1 pF. The model's figures come from `model/bench.py` run by hand at each corner with the same cells.

frontend_dc ran in run folders at the three corners and on the 20 samples with the new cell and the taps alone as starting levels (doc/notes/frontend-dc-operating-point.md), the slow corner and samples 1 to 6 before the drop moved and the rest after it, and every operating point converged. With the clock held, the drop moves only the driver's emitters, and the figures are those of the landed runs: peak DNL 0.11, 0.18 and 0.31 LSB and peak INL 0.20, 0.29 and 0.45 LSB at tt, slow and fast, over the samples at most 0.464 LSB of DNL (sample 8) and 0.625 LSB of INL (sample 19, the others 0.31 to 0.56), and no D or OVR error in any run. Sample 1 gave the same values to the nanovolt as the landed cell and bench.

The whole `.ci/run` of commit fe264c9, on a clean clone, gave every figure of the table above except the comparator's VCE at fast, 1.3629 V, which the run folder had read before the drop moved. Its frontend_dc had the taps alone as starting levels, and apart from its slow corner it gave the frontend_dc figures above.

## frontend_dc's operating point

frontend_dc's operating point (the DC sweep's first point at -600 mV, every stage limiting, with the unit-by-unit extracted core and self-heating on) failed in one run with each set of starting levels that was tried on this receiver.

| starting levels | result |
| --- | --- |
| the ladder taps alone | slow fails (whole `.ci/run` of commit fe264c9), tt, fast and the 20 samples converge |
| one node a slave latch and the taps | tt, slow and samples 1 to 5 converge, fast fails (the other samples were not run) |
| both sides of every slave and the taps, as landed | tt, slow, fast and 19 of the 20 samples converge, with the figures above, and sample 8 fails |

Each failure ran through dynamic and true gmin stepping, source stepping and the transient operating point. Which run fails moves with the starting levels, as the stops of clock_stopped moved with the receiver's load in the earlier tries (doc/notes/clock-driver-stopped-vce.md), so the cell was first put back to the landed receiver and the benches to their landed starting levels (commit ca31b17).

| starting levels | result |
| --- | --- |
| the taps and the clock buffer's held levels, no slave state | tt, slow, fast and the 20 samples converge, every printed figure equal to the runs above |

With the clock buffer's nine held levels added to the taps' (doc/notes/frontend-dc-operating-point.md), the runs that had failed converged as well, and the 23 runs took 107.5 CPU minutes. The receiver is landed with that bench; bias_loop, clock_stopped and folder_knee keep the starting levels given above, with which they passed at every corner in the CI run of commit fe264c9. The whole `.ci/run` of commit aea8c20, which lands the receiver with that bench, gave every figure of the run of fe264c9 again and frontend_dc's figures at every corner and in every sample, and ended with SIGNOFF OPEN for slif, every failing item on the pending list.

## Not covered

The clock_stopped bench runs each corner at its own supply and temperature (2.3 V and -20 C at slow, 2.7 V and 85 C at fast). The short stopped-clock deck of doc/notes/clock-driver-margin.md (the clock_buffer bench with its comparator loads, the nine pin states held 10 ns each) at 2.7 V and -20 C gives 1.5315 V on xqr2 as both pins fall to 1.45 V, against 1.5290 V before, so with the clock parked at its lowest levels at that point the receiver is still over the limit. That deck's moves are not aligned with its step pacer, so its peaks may read a few millivolts low. The cascoded receiver of that note takes the same point to 1.27 V, and it waits for the overrange span of review finding R33.
