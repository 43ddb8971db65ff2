# CI runs and run-time levers

This note keeps the record of earlier whole `.ci/run` runs and of the levers tried on the run time, moved out of the README, which holds only the last run's table. Each section is as it was written when its run was made, so its tense, its commit and its figures are those of that run.

## The netlists the benches simulate

The whole converter holds 4,672 npn13G2, 3,414 of them in the input core, and 85 MOS devices. In the input core they come in groups that share every net: 48 units a transistor and the 258 shorted dummies, and the folders' pairs and tails, the overrange quads and the comparators' preamps are groups of units too. Every bench that draws no mismatch therefore simulates the extracted core and those three cells with each such group merged into one instance with m = its count (757 npn instances for the converter, against 1,068 before the folder, coarse and comparator cells were merged, tools/unit_cells.py), and frontend_dc keeps every cell unit by unit, because copies made with m share one mismatch draw. gain_offset keeps the core unit by unit and takes the merged folders as its load. The benches integrate by Gear, because with the trapezoidal rule the fast corner stopped at a clock edge (doc/notes/gear-timestep.md). The VCE figures come from peaks that last about 10 ps, 40 ps into every clock edge and every move of a stopped clock's pins, so the converter benches, clock_stopped, comparator and clock_buffer each hold a step pacer: a B source and a 0.1 pF capacitor apart from the circuit, whose charge follows a narrow bump at that point of every edge, so that the step stays near a picosecond there. The converter benches then step by up to 100 ps elsewhere, clock_stopped runs with trtol = 1, and a tighter setting moves no figure by more than 0.4 mV (doc/notes/transient-step-study.md).

## The merged netlist against the units

Both netlists were run at tt on the same converter_sine and converter_ramp decks, and they gave the same codes. The unit runs are ngspice runs of the decks that the whole `.ci/run` of commit 6e944d2 wrote, one thread each, with one to four other runs on the 8 cores. The merged runs are `signoff sim` runs of commit bb8fe5b, one thread each, while 11 to 14 processes shared the 8 cores, which if anything raises their CPU time.

| bench at tt | input core | time points (accepted) | ngspice transient time | whole ngspice process | result |
| --- | --- | --- | --- | --- | --- |
| converter_sine | unit by unit | 29,057 (24,049) | 47.0 min | 50.6 min user CPU | ENOB 5.658, 48.6251 mW, 1.40212 V |
| converter_sine | merged | 29,094 (24,069) | 16.7 min | 16.2 min | ENOB 5.658, the same 128 codes, 48.625 mW, 1.4021 V |
| converter_ramp, 0.4 LSB | unit by unit | 35,186 (29,345) | 54.8 min | 57.8 min user CPU | no missing code |
| converter_ramp, 0.4 LSB | merged | 35,239 (29,385) | 19.4 min | 17.6 min | no missing code, the same 169 codes |
| converter_ramp, 0.5 LSB | merged | 28,789 (23,956) | 13.0 min | | no missing code, 1.4019 V |

The merged netlist takes the transient to 0.36 of its CPU for converter_sine and 0.35 for converter_ramp, and the 0.5 LSB ramp with its 135 samples takes converter_ramp to 0.24 of the unit run. The whole-process figures of the merged runs are sampled from /proc every 3 s and so read up to 3 s low; they lie below ngspice's own transient time, which counts by another clock.

Other levers that were tried:

| lever | result | kept |
| --- | --- | --- |
| ramp of 0.5 LSB a sample (135 samples) in place of 0.4 LSB (169) | 28,789 time points against 35,239, no missing code, every code hit one to seven times | yes |
| power-up holds at full AVDD of 50 ns, stopped-clock states of 60 ns in place of 80 ns | every VCE and VBH figure unchanged to the printed digit at tt, slow and fast; 3.5 and 4 % less CPU at tt, because the operating point's gmin stepping is most of each run | yes |
| starting levels for the 16 ladder taps in converter_sine (operating point and 1 ns) | 2,106 Newton iterations against 2,958, 53 s against 63 s | no: 1 to 2 % of a run, not worth a bench change that would need its codes compared again |
| skipping the direct Newton step (noopiter) in frontend_dc's operating point | 2,470 iterations against 2,471 | no |
| spice3 gmin stepping with 10, 30 or 100 steps, or source stepping alone, in place of ngspice's default | the operating point fails | no |
| frontend_dc's operating point (sample 1 at tt, unit by unit) with every circuit node of its own solved operating point as a .nodeset | still in the direct Newton step after 3 minutes, against 114 s for the whole default operating point, so it was stopped | no |
| the same operating point with gshunt = 1e-12 or 1e-10, itl1 = 1000, or gminfactor = 3 or 100 | 1,813, 1,552, 2,485 (direct Newton runs its 1,000 iterations and fails), 1,584 and 1,669 iterations against 1,585 | no |
| the model bench's four block simulations side by side, then its three or four model runs side by side, each in a folder of its own | 2.5 minutes of the bench's wall time at tt against about 5.5, the same codes file for file | yes |

frontend_dc's operating point is most of each of its 23 runs. Sample 1 at tt took 151 s in ngspice with one other ngspice run on the machine, and its operating point alone took 114 s (1,585 Newton iterations: the direct Newton step stops at once on a singular matrix at a ladder resistor's internal node, dynamic gmin stepping fails, and true gmin stepping converges). None of the tries above shortened it.

Transient tolerances were left as they are; no run with other tolerances was made.

## CI before and after

The whole `.ci/run` of commit 6e944d2, on a clean clone with an empty HOME and shared/ beside it, shared the 8 cores with the scratch runs of this work, so that 11 to 14 processes ran at once for most of it. Its six whole-converter runs were stopped by their 90-minute limit, which is wall time, after 46 to 47 CPU minutes each, so that run gave no converter figure, and it was stopped by hand at 89 minutes. signoff/input_core.toml had passed by then (DRC 50 s, LVS and extraction 307 s, the planted layout fault 536 s). The CPU time of each run below was sampled from /proc every 3 s, and the runs that ended before the sampling started (powerup at tt and slow, and the short block benches) have no figure.

| bench | corner | CPU minutes, 6e944d2 (shared machine) | CPU minutes, 84bd62d | time points, 84bd62d | CPU minutes, 8b469b8 |
| --- | --- | --- | --- | --- | --- |
| converter_sine | tt | stopped at its limit after 46.9 | 14.0 (ngspice: 13.9 transient, 15.3 in all) | 29,070 | 16.0 (ngspice: 17.1 transient, 18.4 in all), 29,070 time points |
| converter_sine | slow | stopped at its limit after 46.1 | 15.1 (15.1, 16.1) | 28,769 | 17.1 (18.3, 19.4), 28,769 |
| converter_sine | fast | stopped at its limit after 46.7 | 14.1 (14.3, 15.3) | 29,452 | 15.9 (17.3, 18.2), 29,452 |
| converter_ramp | tt | stopped at its limit after 46.9 | 13.3 (13.6, 14.3) | 28,748 | 14.9 (16.3, 17.2), 28,748 |
| converter_ramp | slow | stopped at its limit after 46.1 | 14.7 (14.7, 15.7) | 28,691 | 16.1 (17.5, 18.5), 28,691 |
| converter_ramp | fast | stopped at its limit after 46.6 | 14.0 (14.1, 15.0) | 29,292 | 15.9 (17.1, 18.2), 29,292 |
| powerup | tt, slow, fast | fast 8.9 (tt and slow not recorded) | 2.5, 2.4, 2.3 | | 2.7, 2.5, 2.5 |
| bias_loop | tt, slow, fast | 4.2, 3.5, 3.9 | 1.6, 0.9, 1.0 | | 1.6, 0.9, 1.3 |
| clock_stopped | tt, slow, fast | not reached | 1.3, 0.6, 0.8 (fast stops at 120 ns) | | 1.0, 0.4, 0.6 (fast stops at 120 ns) |
| frontend_dc | tt, slow, fast | 3.4, 7.5, 2.6 | 2.6, 6.6, 2.2 | | 2.9, 7.0, 2.5 |
| frontend_dc, unit by unit | 20 samples at tt | samples 1 to 7: 5.6 to 6.5 each; 8 to 15 stopped; 16 to 20 not reached | 74.9 in all, 2.8 to 4.4 each | | 76.1 in all |
| gain_offset, unit by unit | 30 samples at tt | not reached | 13.6 in all, 0.3 to 1.9 each | | 11.2 in all |
| model (its own cpu_s, Icarus included) | tt, slow, fast | not built | 5.2, 5.2, 5.6 | | 6.3, 6.5, 6.3, with the block simulations and the model runs side by side |
| block benches: comparator, clock_buffer, ring_delay, folder_knee, stage_headroom, ladder_dynamic, frontend_ac | every corner and temperature | not reached | about 12 in 33 runs (a run under 3 s reads as none) | | 18.4 in 33 runs, ring_delay 3.4 of them, with the comparator cells on the ring |
| frontend_noise | tt, slow, fast | not built | not built | | 1.2, 0.7, 2.0 |
| encoder_tb (its own cpu_s) | no corner | not built | not built | | 2.5 |

The whole `.ci/run` of commit 84bd62d, on a clean clone with an empty HOME and shared/ beside it, took 3,183 s (53 minutes) of wall time on the same 8-core machine, alone but for two short model runs, and ended with SIGNOFF PASS for input_core and SIGNOFF OPEN for slif, every open item being on the pending list, both planted circuit faults caught, and exit 0. Of that, `make build` took about 6.5 minutes, 5 of them for `signoff extract`, and the converter runs started about 4 minutes later, after signoff's own extraction of the two input-core cells. On a machine 1.5 times slower the same run would take about 80 minutes, inside CI's 120, and every converter run about 23 minutes against its 90-minute limit. CI aims at 30 minutes and still misses it: the 20 unit-by-unit frontend_dc samples (75 CPU minutes, most of it in gmin stepping of the operating point) and the six converter runs (85 CPU minutes) are most of the load.

## CI with the encoder's benches and flow

The whole `.ci/run` of commit c007c18, which held the encoder's benches and flow and the two circuit changes described under Results, took 4,358 s (73 minutes) on a clean clone with an empty HOME, while the design runs of this cut (up to three whole-converter runs and their extractions) shared the 8 cores with it. It ended with SIGNOFF PASS for input_core and SIGNOFF FAIL for slif, because of those circuit changes (frontend_dc at slow past its 20-minute limit, powerup at fast stopped, and the mismatch rows on new draws), which were then taken out. All three planted faults of slif.toml were caught there (clock_receiver_drop by vce_clock, encoder_bubble_term by encoder_bench with 1,296 wrong words, ring_segment_length by sndr_model at 13.8 dB). The new benches take little: in that run encoder_tb printed 156 s of its own CPU with the model's level ramp, and the encoder fault is one more encoder_tb run; in `signoff sim` runs encoder_reset took about a second and encoder_flow 86 s of wall time on two threads. frontend_noise took 63 to 89 s of CPU a corner in `signoff sim` runs, most of it its operating point. It had no row in those two runs, so `signoff run` left it out; it now has a stretch row with no limit (input_noise), which puts it into every run. The converter runs took 15.4 to 17.6 CPU minutes each on the shared machine, against 13.3 to 15.1 in the quieter run of 84bd62d.

The whole `.ci/run` of commit 892a98c, the circuit of 84bd62d with the encoder's benches, flow and fault, took 3,650 s (60.8 minutes) on a clean clone with an empty HOME on the same 8-core machine, with nothing else running. It ended with SIGNOFF PASS for input_core and SIGNOFF OPEN for slif, every failing item being on the pending list, all three planted faults of slif.toml caught, and exit 0, and it gave every figure of the Results table again. It misses the 60 minutes aimed at by 50 s. Against the run of 84bd62d, slif.toml's spec stage grew from 2,205 to 2,379 s and its fault stage from 660 to 937 s; in the fault stage the ring fault's model bench was seen running its fast corner after tt and slow had finished their block simulations, which would account for most of the growth there. On a machine 1.5 times slower the run would take about 90 minutes, inside CI's 120.

## CI with the model's runs side by side

The whole `.ci/run` of commit 0ae61cb, the tree of 892a98c with frontend_noise's stretch row, took 3,910 s (65.2 minutes) on a clean clone with an empty HOME and nothing else running, and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif, every planted fault caught and exit 0. Its spec stage took 2,601 s and its fault stage 996 s. The times of its run folders show three stretches in which cores stood idle:
- signoff starts the benches in the order of their first rows, and prepares the unit-by-unit input core (about 5 minutes) when frontend_dc comes up, starting nothing behind it meanwhile. With the model bench's corners taking about 6 minutes each in the two cores that the converter runs left, that preparation began only as the converter runs ended, and most of the cores stood idle for about 3 minutes.
- frontend_noise and clock_stopped came last in that order, and ran nearly alone for the last 2.5 minutes of the spec stage.
- In the fault stage the ring fault's copy first prepares its input core (about 5 minutes), and its model bench then ran two corners at a time, so its fast corner ran alone after tt and slow. That fault took 16.6 of the stage's minutes.

Commit 25d4922 runs the model bench's four block simulations side by side and then its model runs side by side, each in a folder of its own, and puts the rows of frontend_noise, clock_stopped and ring_delay first among the project's own. The next commit loads the ring benches with the comparator cells, which costs about 6 more CPU minutes (Results). A whole `.ci/run` of 25d4922 shared the machine with two design runs of other work (a load of 10 to 15 on the 8 cores), so its 5,035 s say nothing of its speed; it ended with SIGNOFF OPEN for slif, every planted fault caught and exit 0.

The whole `.ci/run` of commit 8b469b8, on a clean clone with an empty HOME and nothing else running but the 3 s /proc sampler, took 3,411 s (56.9 minutes) and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif with every failing item on the pending list, all three planted faults of slif.toml caught, and exit 0. `make build` and the unit tests took about 6 minutes, the spec stage 2,389 s and the fault stage 672 s. The model bench's corners took 3.6 to 4.0 minutes of wall time in the spec stage and 2.8 to 3.7 in the fault stage, against 5.9 to 6.7 and 5.2 to 6.5 in the run of 0ae61cb, and the unit-by-unit core was ready as the converter runs ended. The converter runs took 15 to 17 CPU minutes each, one to two more than in the run of 84bd62d, because the model's extra processes shared the cores with them. On this machine the whole run took 0.87 of the time of the run of 0ae61cb. On a machine 1.5 times slower it would take about 85 minutes, inside CI's 120. What is left on the critical path is mostly serial: signoff's preparation of the input core before any bench (4.9 minutes), of the unit-by-unit core (6.1 minutes) and of the ring fault's copy (4.6 minutes), `make build`'s own `signoff extract` (about 5 minutes), and the converter runs (17 to 19 minutes of wall time each).

## CI with the step study

The whole `.ci/run` of commit 7a28289, which held the step options of doc/notes/transient-step-study.md and the cascoded clock receiver of doc/notes/clock-driver-margin.md, ran on a clean clone with an empty HOME on an 8-core machine with a 2.0 GHz processor, the slower kind of the two that CI has run on. It took 6,839 s (114 minutes) of wall time and 626.0 CPU minutes (`times` of the job, every process it waited for included), against 611 CPU minutes for commit 8c0a6b5 on another machine of this class. Two full-length converter runs of a step study shared the machine with it at the lowest priority throughout, and 17 more runs at normal priority during the last 16 minutes of its fault stage, so its wall time reads high. `make build` and the tests took 11.8 minutes (the build's own `signoff extract` 10.8), slif.toml's spec stage 4,885 s and its fault stage 1,322 s, and signoff/input_core.toml passed in 807 s beside them.

Each converter run took 31.2 to 33.1 CPU minutes, with 35,500 to 36,700 time points (about 27,000 accepted) against 28,700 to 29,500 in the run of commit 8b469b8, because the pacer adds steps at every clock edge and its bump makes the step control reject more. The 23 frontend_dc runs took 174.6 CPU minutes. The CPU sampler (tools/cpu_sampler.py, every 3 s) read those two from the run folders; in that run it also counted processes outside the job, which it no longer does.

That run ended with SIGNOFF PASS for input_core and SIGNOFF FAIL for slif, so its tree did not land. The cascoded receiver's devices drew new mismatch values for the fixed-seed set, on which sample 9 set OVR wrong beyond full scale (overrange_mismatch), and frontend_ac's operating point at fast failed. Every VCE row passed, all four planted faults were caught (the reset fault among them), and clock_stopped ran to its end at every corner. The receiver was then put back to the landed one (commit 24eba4e), which keeps the draws and the operating points of the run of 8b469b8. The CI of commit f573ec1, which holds that tree, passed in 6,051 s on the machine that ran it.

## CI with the smaller receiver swing and the model in Verilator

The whole `.ci/run` of commit fe264c9 (the clock receiver's 0.25 V swing under a 1.67k drop, frontend_dc started from the ladder taps alone, and the model in Verilator) ran on a clean clone with an empty HOME on the same slower kind of machine, with nothing else running on it. It took 6,051 s (101 minutes) of wall time and 521.5 CPU minutes, against 626.0 for commit 7a28289 on this kind of machine. `make build` and the tests took 11.5 minutes, slif.toml's spec stage 4,440 s (4,885 before) and its fault stage 913 s (1,322 before), and signoff/input_core.toml passed beside them. The 23 frontend_dc runs took 94.4 CPU minutes (174.6 before), the model bench's block simulations 12.3 CPU minutes over the three corners, and each converter run took 33.1 to 35.2 CPU minutes. The sampler of that run did not count the model's Verilator builds and runs, which doc/notes/model-verilator.md puts at about 31 s of CPU a corner.

That run ended with SIGNOFF PASS for input_core and SIGNOFF FAIL for slif, because frontend_dc's operating point at slow failed with the taps alone, so dnl, inl and overrange had no figure there. Every other row passed or failed as signoff/pending lists it, every VCE row with at least 37 mV of margin (clock_stopped 1.462 V at slow), the converter benches gave the codes of the landed cell, and all four planted faults were caught. On the new receiver frontend_dc then lost its operating point at fast with one node a slave, and in mismatch sample 8 with both sides, so no set of starting levels was found that holds every run (doc/notes/clock-receiver-swing.md). The receiver and the benches were put back to those of commit f573ec1, with the model in Verilator kept (commit 69b060b), and its CI passed in 4,903 s on the machine that ran it. The receiver is now landed again, with the clock buffer's held levels among frontend_dc's starting levels (doc/notes/frontend-dc-operating-point.md).

## CI with the clock buffer's held levels in frontend_dc

The whole `.ci/run` of commit aea8c20 (the 0.25 V receiver swing under the 1.67k drop, frontend_dc started from the clock buffer's held levels and the ladder taps with no slave state, and the model bench's agreement taken against frontend_dc's own deck) ran on a clean clone with an empty HOME on an 8-core machine with a 2.0 GHz processor, with nothing else running on it. It took 4,252 s (70.9 minutes) of wall time and 408.3 CPU minutes, and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif with every failing item on the pending list, all four planted faults caught, and exit 0. `make build` and the tests took about 9 minutes, slif.toml's spec stage 3,229 s and its fault stage 595 s, and signoff/input_core.toml passed beside them.

By the sampler, the 23 frontend_dc runs took 83.6 CPU minutes and the six converter runs 26.3 to 27.4 each, against 94.5 and 33.1 to 35.2 in the run of commit fe264c9. The converter decks are the same in both runs, so the machine ran this one about 1.27 times faster, and frontend_dc's runs cost about 107 of that run's CPU minutes, as the hand runs of doc/notes/frontend-dc-operating-point.md measured (107.5). CI still misses its 60 minutes: on the slower machine of the run of fe264c9 this run would take about 90 minutes. The serial part alone, `make build` with its own `signoff extract`, signoff's preparation of the two input-core cells before the benches that need them, and the ring fault's copy at the end, takes about 30 minutes there, and the spec stage is bound by its CPU minutes over the eight cores.

The whole `.ci/run` of commit bfb6cb9, which adds `make mismatch_long` and changes no circuit or bench, gave every figure of the run of aea8c20 again, with the same verdicts and exit 0. For its first 45 minutes it shared the machine with the long mismatch run of doc/notes/mismatch-long.md, so its 6,668 s and 502.6 CPU minutes do not measure its cost.

## CI with the redraw

The redraw adds devices to every bench (4,672 npn against 4,331), so the folder, coarse and comparator cells are now merged like the input core wherever no mismatch is drawn (757 npn instances in the converter against 1,068). Every figure in the tables above is from the whole `.ci/run` of commit 067fe95 on a clean clone with an empty HOME, on an 8-core machine with a 2.45 GHz processor. On that machine the converter_sine deck of commit 8085171 took 13.9 CPU minutes at tt (user and system time of ngspice alone, run by hand in a copy of its run folder), against 26.3 to 27.4 CPU minutes for the same commit's converter runs in its CI run, so the machine is about 1.93 times as fast as that one.

| run | wall time | CPU minutes (this job) | converter runs, CPU minutes each | frontend_dc, 23 runs | verdicts |
| --- | --- | --- | --- | --- | --- |
| 067fe95, beside the long mismatch run at nice 15 and other design runs | 2,374 s | 216.5 | 11.5 to 12.2 | 55.6 | SIGNOFF PASS input_core, SIGNOFF OPEN slif, 4 of 4 and 1 of 1 planted faults caught, exit 0 |
| 3e02a31 (the same circuit and benches, later documents only), alone on the machine | 2,274 s | 212.0 | 10.4 to 12.0 | 54.9 | the same verdicts and every figure of values.csv the same, exit 0 |
| 5acc049 (the same circuit and benches, a generator tidied and documents), beside nine step-check runs at nice 19 | 2,518 s | 234.6 | 11.9 to 12.9 | 64.1 | the same verdicts and every figure of values.csv the same, exit 0 |

By the sampler the six converter runs took 70.4 CPU minutes, frontend_dc 55.6, gain_offset's 30 samples 13.7, the planted faults' runs 5.9, powerup 5.4 and the model bench 5.3. slif.toml's spec stage took 1,791 s and its fault stage 316 s, and signoff/input_core.toml passed beside them. Each converter run costs less than on the tree before the redraw, although the converter has 8 % more npn, because the merged comparators take 126 instances out of the 21 preamps. Scaled by 1.93, the run of 067fe95 is about 76 minutes and 418 CPU minutes on the machine of the CI run of 8085171, and its wall time reads high, because other runs shared the machine. The run of 3e02a31, with nothing else running, is about 73 minutes and 409 CPU minutes scaled, within 80 minutes and 440 CPU minutes. Its spec stage took 1,662 s and its fault stage 358 s, and the sampler gave 66.6 CPU minutes for the six converter runs, 54.9 for frontend_dc, 14.1 for gain_offset, 7.1 for the planted faults' runs, 5.8 for clock_stopped's nine runs and 4.4 for the model bench. The run of 5acc049 shared the machine with nine ngspice runs of the step check (doc/notes/transient-step-study.md) at nice 19, which slowed its own runs, so its 2,518 s and 234.6 CPU minutes, about 81 minutes and 453 CPU minutes scaled, read over the budget and do not measure the tree's cost, which the run of 3e02a31 measures. By its sampler the six converter runs took 74.4 CPU minutes, frontend_dc 64.1, gain_offset 14.0, the planted faults' runs 7.5, clock_stopped 6.1, the model bench 4.9 and powerup 4.7. What is left on the critical path is serial: `make build` with its own `signoff extract` (about 6.5 minutes here), signoff's preparation of the two input-core cells before the benches that need them, and the ring fault's copy at the end of the fault stage.

## CI with SLIF8's benches

The README's run-time table is that of the whole `.ci/run` of commit f73cdbe, on a clean clone with an empty HOME and shared/ beside it, on an 8-core machine with a 2.45 GHz processor. The three configurations ran side by side, SLIF8's on the two cores that SLIF's six converter runs leave (`signoff run -j 2`), and two scratch settling runs of SLIF8's sine ran beside them at nice 19.

The run of commit 9599154 took 2,406 s of wall time and 228.9 CPU minutes (`times` of the job, every process it waited for included), and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif and slif8 with only pending items failing, every planted fault caught (5 of 5, 1 of 1 and 1 of 1), and exit 0. SLIF's values.csv is identical to that of the CI run of commit ac92d06, and converter8_short reads the same 32 codes. CI's budget, 85 minutes for the whole run with SLIF8's share at most 60 CPU minutes, is stated for a machine on which the converter runs of commit 8085171 take 26 to 28 CPU minutes. On this machine the converter_sine deck of that commit took 13.9 CPU minutes at tt, so this machine is about 1.93 times as fast, and the run scales to about 77 minutes and 442 CPU minutes there. SLIF8's runs took 25.3 CPU minutes by the sampler (about 49 scaled), and its longest run, converter8_short, 7.9 CPU minutes against SLIF's 10 to 11 a converter run. ladder_offset's runs and the encoders' Icarus runs read as none or nearly none. The converter benches, about a third of the CPU, are the critical path, with `make build`'s own `signoff extract` and signoff's preparation of the input-core cells before the benches that need them.

The run of commit f73cdbe, which only adds the rows that judge the VCE of ladder8_dynamic (1.166, 0.948 and 1.456 V, met) and of the whole long sine, took 2,470 s and 244.2 CPU minutes (about 80 minutes scaled) beside two settling runs at nice 19, with the same verdicts, SLIF's values.csv and SLIF8's figures the same, SLIF8's runs at 24.7 CPU minutes, and exit 0. The run of commit ac92d06, before SLIF8's block, bias and stopped-clock benches, took 2,408 s and 228.5 CPU minutes, with SLIF8's runs at 16.1 CPU minutes.

The run of commit 632831c, the same circuit with SLIF8's sign-off on every core, took 2,648 s and 261.4 CPU minutes (about 85 minutes scaled) and ended with SIGNOFF FAIL for slif8, because a pending row stood under SLIF8's bandwidth row, which has no limit and only makes a note. Its figures were the same.

## CI with the redrawn core and the folder tails on rsil

The whole `.ci/run` of commit e8bb6d3 (the input core redrawn with the 0.20 V common-mode drop and 60.1 pF of tap decoupling, VCAS from REFT, the folder tails on rsil with 339 ohm degeneration and 600 ohm in their collectors, and 100k across both bias references' diodes), on a clean clone with an empty HOME and shared/ beside it, took 2,782 s and 276.2 CPU minutes on the 8-core 2.45 GHz machine, with three scratch sweeps at nice 19 beside its first 11 minutes. It ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif8 and SIGNOFF FAIL for slif, exit 1: clock_stopped lost its operating point at fast, at fast and 85 C and at tt and 85 C, and 16 of folder_offset's 20 samples lost theirs, both from the folder tails' series resistors (doc/notes/folder-tail-series-resistor.md). Its powerup deck at slow reached 1.489 V on the VBL reference, from the 100k across that reference's diode (doc/notes/operating-point-draws.md). The resistors in the folder tails and across the VBL reference's diode were taken out before the run that the README records.

The whole `.ci/run` of commit b04d6f7, the same front end without the folder tails' series resistors and without the path across the VBL reference's diode, took 2,279 s and 217.7 CPU minutes on the same machine (about 73 minutes and 420 CPU minutes scaled). It ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif8 and SIGNOFF FAIL for slif, exit 1: clock_stopped lost its operating point at fast and at fast and 85 C, the same deck, because true gmin stepping gave up (doc/notes/operating-point-draws.md), and sample 18 of the new fixed-seed set put CHI at +410.13 mV, past the +410 mV point, with a span 1.5 % over the samples' mean (doc/notes/overrange-beyond-full-scale.md). Every other row was met: ENOB 6.005, 5.712 and 5.766 bits, the highest VCE of converter_sine 1.464 V at fast and of powerup 1.459 V at slow, the least input VCE 0.412 V, the dynamic ladder tap error 0.127, 0.135 and 0.126 LSB, and over CI's 20 samples at tt 0.483 LSB of INL and 0.423 LSB of DNL at worst.

The whole `.ci/run` of commit 442aef0, which adds itl2 = 500 to clock_stopped, frontend_dc and gain_offset (doc/notes/operating-point-draws.md) and shortens the VBH reference units' resistors by 0.17 % (doc/notes/overrange-beyond-full-scale.md), ended with SIGNOFF PASS for input_core and SIGNOFF OPEN for slif and slif8, exit 0, on a clean clone with an empty HOME and shared/ beside it. It ran beside the long records of that commit (`make mismatch_slow` and `make mismatch_fast`'s runs, gain_offset's 100 draws and frontend_dc at tt at -20 and 85 C, each at nice 15), so its 3,766 s and 399.5 CPU minutes are not the run time of CI alone: beside 10 other simulator processes on the 8 cores each of its runs took about 1.8 times the CPU of the run of commit b04d6f7. Its figures are the README's.

The whole `.ci/run` of commit 5ca5609, whose frontend_dc and gain_offset leave out the itl2 option again (commit aaf31d6), took 2,421 s and 238.2 CPU minutes on the same machine with nothing else running (about 78 minutes and 460 CPU minutes scaled, within 85 and 490), SLIF8's share 24.9 CPU minutes by the sampler. It ended with SIGNOFF PASS for input_core and SIGNOFF OPEN for slif and slif8, exit 0, and its values.csv of every configuration equals that of the run of commit 442aef0 line for line. Its run-time table is the README's. Against the run of commit b04d6f7, clock_stopped took 15.2 CPU minutes against 4.8 (where its fast deck stopped at the operating point), from the operating point with itl2 = 500, and frontend_dc 49.4 against 47.0.


The whole `.ci/run` of commit 6a023ec, the first with SLIF8 sized to its matching budget, was stopped after 56 minutes, when SLIF's configuration and input_core had ended (SIGNOFF OPEN and SIGNOFF PASS) and SLIF8's was in its planted fault. stage8_headroom, whose sweep had been widened to 10 mV steps, fell back on gmin stepping at every point: 14.4 CPU minutes at tt, 23.4 at fast when it was stopped and 11.6 at 2.3 V and 85 C, against about 1.5 with 5 mV steps (doc/notes/stage8-headroom-operating-point.md). The sampler's other SLIF8 runs in that CI run took converter8_short 8.8, frontend8_dc 8.5, comparator8 4.5, powerup8 3.5, bias8_loop 3.5, comparator8_offset 2.3, clock8_stopped 2.0, frontend8_ac 1.2, ladder8_dynamic 0.9, combiner8_dc 0.4 and ring8_delay 0.3 CPU minutes.

The whole `.ci/run` of commit 512ef41, with stage8_headroom back at 5 mV steps, took 2,961 s and 300.8 CPU minutes on the same machine with nothing else running, and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif and slif8 with only pending items failing, and exit 0. It scales to about 95 minutes and 580 CPU minutes on the budget's machine, over its 85 minutes and 490 CPU minutes, and SLIF8's runs took 55.7 CPU minutes by the sampler, about 108 scaled against 60. SLIF8's new benches (stage8_headroom at four points, comparator8 and comparator8_offset) and its heavier converter8_short and frontend8_dc take it over; moving the block benches' slow and fast points and stage8_headroom's tt point to make slif8_long is the next step.

## CI with the first attempt at the VCE beyond full scale

Two whole `.ci/run`s of that attempt (doc/notes/vce-beyond-full-scale.md) were started on clean clones with an empty HOME and shared/ beside it, on an 8-core machine with a 2.0 GHz processor, and both were stopped before they ended, so neither gives a run time. The run of commit 286a613 was stopped 30 minutes into its sign-off, once converter_sine's deck at tt had lost its operating point, and the run of commit 45e67eb 54 minutes in, once the operating point of frontend_dc's mismatch sample 1 at tt had failed. Both ran beside design runs at nice 15 to 19. In the second, signoff's preparation before the converter benches' runs took about 15 minutes of wall time, and each converter run took more than 30 minutes of wall time at about 75 % of a core. The ratio of this machine to the budget's was not measured, because the converter deck of commit 8085171 was not run on it. The tree that stands after them is commit f222863's circuit with converter_overload added, whose nine runs take 3.6 to 6.6 CPU minutes each by hand and by `signoff sim` on this machine, about 40 CPU minutes in all. No CI run of that tree was made here.

## CI with the second attempt at the VCE beyond full scale

The second attempt (doc/notes/vce-beyond-full-scale.md) had four whole `.ci/run`s on clean clones with an empty HOME and shared/ beside it, on an 8-core machine with a 2.0 GHz processor. Three were stopped once a cause was known: commit 195afbe's after converter_ramp's operating point at fast had failed, commit 92e502f's (the 10 Gohm shunt in every SLIF converter bench and clock_stopped) 20 minutes in, and commit ee76847's 11 minutes in, once clock_stopped's operating point at 2.7 V and -20 C was seen to fail with the shunt. The run of commit bb37225 ran to its end: 6,366 s of wall time and 626.8 CPU minutes (`times` of the job), 563.7 CPU minutes sampled in the simulator and layout tools, SIGNOFF PASS for input_core, SIGNOFF OPEN for slif8 with only pending items failing, and SIGNOFF FAIL for slif on vce_powerup (1.598 V at slow) and bias_stability (no value at tt), so that circuit was taken out and the landed cells are commit f222863's again. Hand runs shared the machine for its first 50 minutes (up to twelve converter_overload copies and two converter_sine copies at nice 0 to 10), and two frontend_dc mismatch sets ran beside it at nice 19 for its first 70 minutes, so its wall time reads high.

The budget's machine is one on which the converter runs of commit 8085171 take 26 to 28 CPU minutes. On this machine that commit's converter_sine deck at tt took 27.9 CPU minutes (ngspice's analysis time, 1,674 s, under `signoff sim` in a worktree of the commit; a CI run shared the machine for its last 20 minutes), so this machine is about as fast as the budget's, and the run's figures are taken unscaled: 106 minutes and 627 CPU minutes against 85 minutes and 490 CPU minutes, over both. SLIF8's runs took 100.6 CPU minutes by the sampler, against its share of 60.

By the sampler frontend_dc took 117.5 CPU minutes (100.8 in its 20 samples), converter_sine 70.0 and converter_ramp 69.4 (22.7 to 24.4 a run), converter_overload 46.0 in nine runs, clock_stopped 32.1, stage8_headroom 30.1 (20.2 at tt alone), gain_offset 25.6 and the tools outside the benches 21.6; the rest is under 17 each. About 63 CPU minutes of the job are not sampled: Python, mostly signoff's own preparation and the planted faults' copies, with the generators and the tests. The levers that these figures point at, none of which this run tried: converter_overload's and clock_stopped's temperature rows run their corners' own points again (slow at -20 C and fast at 85 C, about 10 and 8 CPU minutes), stage8_headroom at tt spends 20 CPU minutes where slow and fast take 6 and 1.5, and the `make build` extraction (about 10 minutes of wall time) runs before any sign-off starts.

## CI with the third attempt at the VCE beyond full scale

The whole `.ci/run` of commit a8264c2 (attempt 3 of doc/notes/vce-beyond-full-scale.md: the VCAS limiter with its shift on an NMOS mirror, Nx=4 folder tails and the overrange bleeders), on a clean clone with an empty HOME and shared/ beside it, on the 8-core 2.0 GHz machine, took 6,127 s of wall time and 634.8 CPU minutes (`times` of the job), 568.4 CPU minutes sampled, and ended with SIGNOFF PASS for input_core and SIGNOFF OPEN for slif and slif8 with only pending items failing, exit 0. A `signoff sim` of frontend_dc at tt (20 samples, eight jobs) shared the machine for the run's first 7 minutes, while the job was still building; nothing else ran beside it.

The converter_overload rows are met at every corner and both temperature ends with the figures of the hand runs (the highest 1.462 V, xfd.xqt3_1 at fast), vce_powerup is 1.364, 1.460 and 1.397 V at tt, slow and fast, bias_stability 77.9, 80.3 and 75.5 deg, converter_sine 6.001, 5.700 and 5.772 bits, converter_ramp no missing code, and frontend_dc's 20 samples at tt keep 0.456 LSB of DNL (sample 16) and 0.491 LSB of INL (sample 17) at worst, with every operating point converged. Every row that was met before is met.

By the sampler frontend_dc took 105.6 CPU minutes (89.7 in its 20 samples), converter_sine 73.4 and converter_ramp 72.3 (23.6 to 25.5 a run), converter_overload 53.8 in nine runs, stage8_headroom 29.6 (19.7 at tt), clock_stopped 28.5, gain_offset 20.0 and the tools outside the benches 21.8; SLIF8's runs 108.9. The machine's ratio to the budget's is about 1.0 (commit 8085171's converter_sine at tt took 27.9 CPU minutes here), so against 85 minutes and 490 CPU minutes the run is over both, by 17 minutes and 145 CPU minutes, and SLIF8's share is 109 against 60. The levers of the run above still stand untried: converter_overload's and clock_stopped's temperature rows run slow at -20 C and fast at 85 C again (11.4 and 6.6 CPU minutes in this run), stage8_headroom at tt, and the build's extraction before any sign-off starts.


The run-time table of that run, as the README held it (CPU minutes by the sampler; "other runs" are the mismatch samples and the temperature points):

| configuration | bench | tt | slow | fast | other runs | all |
| --- | --- | --- | --- | --- | --- | --- |
| slif | frontend_dc | 4.6 | 6.4 | 4.9 | 89.7 in 20 | 105.6 |
| slif | converter_sine | 24.3 | 25.5 | 23.6 |  | 73.4 |
| slif | converter_ramp | 24.2 | 24.5 | 23.6 |  | 72.3 |
| slif | converter_overload | 6.0 | 6.6 | 5.8 | 35.4 in 6 | 53.8 |
| slif8 | stage8_headroom | 19.7 | 5.6 | 1.5 | 2.8 in 1 | 29.6 |
| slif | clock_stopped | 3.5 | 3.2 | 2.9 | 18.9 in 6 | 28.5 |
| slif8 | frontend8_dc | 4.2 | 13.8 | 6.1 |  | 24.1 |
| outside the benches | preparation, layout checks, flow and tests |  |  |  | 21.8 in 16 | 21.8 |
| slif8 | converter8_short | 20.0 |  |  |  | 20.0 |
| slif | gain_offset |  |  |  | 20.0 in 30 | 20.0 |
| slif | powerup | 3.4 | 3.3 | 3.4 |  | 10.1 |
| slif | model | 3.5 | 3.3 | 3.2 |  | 10.0 |
| slif | clock_buffer | 1.1 | 1.0 | 1.4 | 6.5 in 6 | 10.0 |
| slif, fault ring_segment_length | model | 2.6 | 2.7 | 2.7 |  | 8.0 |
| slif8 | comparator8 | 2.4 | 2.4 | 2.9 |  | 7.7 |
| slif8 | bias8_loop | 7.3 |  |  |  | 7.3 |
| slif | frontend_noise | 2.6 | 1.6 | 2.9 |  | 7.1 |
| slif8 | powerup8 | 6.8 |  |  |  | 6.8 |
| slif | bias_loop | 1.8 | 1.7 | 3.0 |  | 6.5 |
| slif | stage_headroom | 0.4 | 0.8 | 0.4 | 3.6 in 6 | 5.2 |
| slif | ring_delay | 1.3 | 1.0 | 2.6 |  | 4.9 |
| input_core | input_core_dc | 1.3 | 1.5 | 1.4 |  | 4.2 |
| slif | frontend_ac | 1.3 | 0.9 | 1.9 |  | 4.1 |
| slif8 | comparator8_offset |  |  |  | 4.1 in 30 | 4.1 |
| slif8 | clock8_stopped | 3.8 |  |  |  | 3.8 |
| slif | comparator | 1.2 | 1.1 | 1.3 |  | 3.6 |
| slif, fault clock_receiver_drop | clock_buffer | 1.2 | 1.0 | 1.0 |  | 3.2 |
| slif8 | frontend8_ac | 0.7 | 0.5 | 0.8 |  | 2.0 |
| slif | folder_offset |  |  |  | 1.9 in 20 | 1.9 |
| slif8 | ladder8_dynamic | 0.6 | 0.6 | 0.7 |  | 1.9 |
| slif | folder_knee | 0.5 | 0.7 | 0.3 |  | 1.5 |
| slif | ladder_dynamic | 0.4 | 0.4 | 0.4 |  | 1.2 |
| slif8 | combiner8_dc | 0.3 | 0.4 | 0.3 |  | 1.0 |
| slif | comparator_offset |  |  |  | 1.0 in 20 | 1.0 |
| slif8 | ring8_delay | 0.2 | 0.2 | 0.2 |  | 0.6 |
| slif, fault encoder_f4_single_bit | encoder_tb | 0.3 |  |  |  | 0.3 |
| slif, fault encoder_bubble_term | encoder_tb | 0.3 |  |  |  | 0.3 |
| slif | encoder_tb | 0.2 |  |  |  | 0.2 |
| slif8 | comparator8_input | 0.0 |  |  |  | 0.0 |
| slif | ladder_offset |  |  |  | 0.0 in 2 | 0.0 |

567.6 CPU minutes sampled in all

## CI with no point run twice

The levers below were tried on commit 83b864b's tree (the VCE fix of commit d3c6d78 with the dead-record checks), each against the figures of the same decks run as they were. Each run was made with `signoff sim` or with ngspice on a copy of a `signoff sim` run folder, on the 8-core 2.0 GHz machine, beside 10 to 17 other simulator runs, which changes a run's CPU minutes by up to two times. Counts of points and fallbacks do not depend on that load.

| lever | before | after | figures | kept |
| --- | --- | --- | --- | --- |
| the `_temperature` rows of converter_overload, clock_stopped, clock_buffer and stage_headroom at tt only, with rows of their own for slow at 85 C and fast at -20 C, since slow's own point is -20 C and fast's 85 C | 9 runs of converter_overload, clock_stopped, clock_buffer and stage_headroom each (11.4, 6.6, 2.2 and 1.2 CPU minutes in slow at -20 C and fast at 85 C in the run of commit a8264c2) | 7 runs each | the same decks; every point but the two repeats still runs | yes |
| stage8_headroom: why tt took 19.7 CPU minutes against 5.6 at slow | at tt the 5 mV sweep fell back on gmin stepping at 28 points, at slow at 2 | | | |
| stage8_headroom: itl2 = 200 or 500 | 28 fallbacks at tt | still falling back when stopped | | no |
| stage8_headroom: 2.5 mV steps | 28 fallbacks at tt, 2 at slow | none at tt (1.6 CPU minutes), 3 or more at slow, stopped at its 30 minutes | within 5 uV at tt | no |
| stage8_headroom: a 1 Gohm node shunt in place of 10 Gohm | 32.7 CPU minutes for tt, slow, fast and 2.3 V at 85 C; 28 fallbacks at tt | 18.1; 3 fallbacks at tt, 2 at slow | every figure within 0.42 mV | yes |
| frontend_dc: the unread pass down and the pass up beyond +/-0.45 V at 10 mV | 721 points | 451 points; sample 11 lost its run at -0.11 V on the pass down, and 3 runs fell back once where they had not | in the 22 runs that ended, every level within 1.1e-7 LSB | no (doc/notes/frontend-dc-sweep.md) |
| frontend8_dc: the same at 10 and at 5 mV | no fallback in the sweep at tt, 3.9 CPU minutes | 4 and 6 fallbacks at tt, over 7.4 and 8.7 CPU minutes when stopped | | no |
| converter_sine: the step pacer, measured | 27,023 accepted and 8,907 rejected points, 122,254 Newton iterations at tt | without the pacer: 19,511 and 5,720, 90,968 iterations; 17.0 CPU minutes against about 23 for the paced deck beside it | highest VCE 1.293135 V against 1.293134 V, the same 128 codes, ENOB 6.001, power 49.290 against 49.291 mW | not changed in the run below; measured afterwards at every converter point, with the same result (The step pacer at every converter point) |
| CI: SLIF8 and input_core started at once, while `make merged` extracts the input core and the tests run | the build's 8 minutes before any sign-off started | SLIF8's and input_core's runs start after about a minute of netlists, encoders and layout | | yes |
| SLIF8: stage8_headroom's rows third in slif8.toml, after converter8_short's and frontend8_dc's | started last of SLIF8's benches | started third | | yes |

The pacer's 10 ps VCE peak is the clock driver's, 40 ps into every clock edge (doc/notes/transient-step-study.md). At tt the converter's highest VCE did not move without it, and the pacer cost about a quarter of the run; the same check at every other converter point is at the end of this section.

converter8_fast, SLIF8's 32-sample sine at 93.75 MHz, took 17.4 CPU minutes at tt by hand (`signoff sim signoff/long/slif8_long.toml converter8_fast --corner tt`, beside 10 to 15 other runs): 8,495 accepted and 2,989 rejected points, 3.870 bits and the third harmonic at -28.76 dBc, as before.

The whole `.ci/run` of commit 21cc244, which holds the kept levers, on a clean clone with an empty HOME and shared/ beside it, on the same 8-core 2.0 GHz machine with nothing else running, took 5,508 s and 581.1 CPU minutes (`times` of the job), 516.1 sampled, against 6,127 s and 634.8 (567.6 sampled) for commit a8264c2, and ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif and slif8 with only pending items failing, every planted fault caught, and exit 0. Its run-time table is the README's. Against the run of a8264c2, by the sampler:

| bench | a8264c2 | 21cc244 | why |
| --- | --- | --- | --- |
| converter_overload | 53.8 in 9 runs | 39.1 in 7 | slow at -20 C and fast at 85 C no longer run twice |
| clock_stopped | 28.5 in 9 | 22.4 in 7 | the same |
| clock_buffer | 10.0 in 9 | 7.4 in 7 | the same |
| stage_headroom | 5.2 in 9 | 3.7 in 7 | the same |
| stage8_headroom | 29.6 (19.7 at tt) | 16.1 (3.4 at tt) | the 1 Gohm node shunt |
| converter_sine, converter_ramp | 73.4, 72.3 | 66.7, 65.7 | the same decks; the change was not separated from the load beside them, which differed |
| frontend_dc | 105.6 (89.7 in 20 samples) | 122.4 (102.9 in 20) | the same deck; the rise was not separated from the load beside it, which differed (in this run its samples started once the converter runs were ending, on all 8 cores) |
| SLIF8 in all | 108.9 | 83.8 | |

Every figure of the changed benches keeps to 1 mV of VCE, 0.002 LSB of level and 0.01 bit of ENOB: the temperature rows' points that still run are the same decks as in the run of a8264c2, whose highest figure, 1.462 V of vce_overrange_nyquist at fast, this run gives again (1.4619 V), and stage8_headroom moves by 0.42 mV or less (doc/notes/stage8-headroom-operating-point.md, whose figures this run gives again to the printed digit: 0.5895, 0.4382, 0.7382 and 0.4018 V of least input VCE).

### Still over, and the next levers

The run is over the budget of 75 minutes and 450 CPU minutes, by 17 minutes and 131 CPU minutes, and SLIF8's share with one converter8_fast run (84 + 17) is over its 60 by 41. The ratio to the budget's machine was not measured again in this session (27.9 CPU minutes for commit 8085171's converter_sine on a machine of this kind in the session before), so these figures are taken unscaled. By the run's own timing:

- signoff's preparation of SLIF's two input-core cells (Magic's extraction of input_core, which the merged netlist's check needs, and of input_core_units for frontend_dc and gain_offset) ran in one Python process of the slif run for about 17 CPU minutes. The converter runs started after the first, and frontend_dc and gain_offset only after the second, about 47 minutes into the job, when the six converter runs were ending, so their 144 CPU minutes ran after the converters on the 8 cores instead of beside them. Starting SLIF's configuration earlier or splitting it in two (the converter benches, and the unit-by-unit benches in a configuration of their own that prepares only input_core_units) would let the two preparations overlap: about 10 minutes of wall time, at no CPU.
- The fault stage took 862 s of wall time after the spec stage, most of it the ring fault's copy, whose model bench prepares the input core again before its three block simulations: about 10 minutes of wall time.
- The converter benches' step pacer, measured at every point (below): without it the 13 converter runs keep every VCE within 0.67 mV and every code, and take about 128 CPU minutes in place of CI's 172, a saving of about 44. It is the next lever to land, with one whole CI run of the changed decks; SLIF8's converter benches share the deck's control lines and were not run without it.
- SLIF8: converter8_short (15.9) and a converter8_fast row (17.4) are a third of its share by themselves; frontend8_dc at slow (7.9) and stage8_headroom at slow (6.7) fall back on gmin stepping at points of their sweeps, which a node shunt as in stage8_headroom may cut, at a figure change to be shown.

### The step pacer at every converter point

The pacer (tools/gen_converter_benches.py, step_pacer) holds the step near a picosecond 20 to 50 ps after every clock edge, for the clock driver's 10 ps VCE peak there (doc/notes/transient-step-study.md). Each run below is a copy of the run folder that the CI run of commit 21cc244 wrote, with the pacer's two lines (bpace, cpace) taken out and nothing else changed, run by ngspice on one thread, eight at a time on the 8 cores with nothing else running; the paced figures are that CI run's own. converter_sine at tt is the copy of a `signoff sim` run of commit 83b864b, beside 10 to 17 other runs, against that run: 27,023 / 19,511 accepted and 8,907 / 5,720 rejected points, 122,254 / 90,968 iterations, 17.0 CPU minutes, vce_max_v 1.293134 / 1.293135 V, the same 128 codes.

| bench | point | accepted points, paced / not | rejected | Newton iterations | CPU minutes, not paced | largest change of a VCE figure, paced / not | codes, OVR, missing codes, ENOB |
| --- | --- | --- | --- | --- | --- | --- | --- |
| converter_overload | fast | 5879 / 4152 | 2120 / 1451 | 25838 / 19069 | 4.2 | vce_overrange_nyquist_v 1.4619 / 1.4615 V (-0.370 mV) | same |
| converter_overload | fast at -20 C | 6217 / 4568 | 2421 / 1661 | 31723 / 25115 | 5.0 | vce_overrange_v 1.3483 / 1.3481 V (-0.231 mV) | same |
| converter_overload | slow | 6046 / 4356 | 2291 / 1522 | 29896 / 23361 | 4.8 | vce_nyquist_v 1.3231 / 1.3230 V (-0.073 mV) | same |
| converter_overload | slow at 85 C | 5746 / 3985 | 2048 / 1278 | 24780 / 17903 | 3.8 | vce_nyquist_v 1.1362 / 1.1361 V (-0.067 mV) | same |
| converter_overload | tt | 5956 / 4243 | 2199 / 1436 | 26780 / 19943 | 4.4 | vce_overrange_nyquist_v 1.2012 / 1.2011 V (-0.084 mV) | same |
| converter_overload | tt at -20 C | 6125 / 4459 | 2291 / 1578 | 30775 / 24002 | 5.1 | vce_overrange_nyquist_v 1.3368 / 1.3370 V (+0.149 mV) | same |
| converter_overload | tt at 85 C | 5758 / 4026 | 2082 / 1328 | 25200 / 18272 | 4.4 | vce_nyquist_v 1.2696 / 1.2696 V (-0.048 mV) | same |
| converter_ramp | fast | 26884 / 18937 | 8742 / 5491 | 117612 / 83457 | 14.8 | vce_max_v 1.3871 / 1.3871 V (+0.000 mV) | same |
| converter_ramp | slow | 27282 / 19362 | 9009 / 5322 | 124999 / 90316 | 16.2 | vce_max_v 1.3028 / 1.3027 V (-0.100 mV) | same |
| converter_ramp | tt | 27166 / 19172 | 9291 / 5299 | 121731 / 85110 | 15.3 | vce_max_v 1.1886 / 1.1893 V (+0.672 mV) | same |
| converter_sine | fast | 26996 / 19508 | 8660 / 5884 | 118730 / 87783 | 15.6 | vce_max_v 1.4177 / 1.4177 V (-0.018 mV) | same |
| converter_sine | slow | 27300 / 19570 | 8868 / 5537 | 131826 / 99394 | 17.2 | vce_max_v 1.3131 / 1.3130 V (-0.142 mV) | same |

Every VCE figure moves by 0.67 mV or less (converter_ramp at tt, up), which is inside the 1 mV in which a converged figure must hold, and every sampled code, OVR check, missing-code count and ENOB is the same. The highest figure, 1.4619 V at fast, reads 1.4615 V. That no figure moves says that at each point the converter's highest VCE does not come from the 10 ps peaks that the pacer resolves; which device carries it was not read for converter_sine and converter_ramp, whose decks do not name it. The pacer costs 28 to 31 % of the accepted points and 21 to 30 % of the Newton iterations. By CI's sampler the 13 paced runs took 171.5 CPU minutes; the 12 unpaced runs above took 110.8 on a machine that ran 8 of them at once, and with converter_sine at tt's 17.0 about 128 in all. clock_stopped, comparator and clock_buffer keep their own pacers, and were not run without them.

The whole `.ci/run` of commit 0c8c538, which differs from 21cc244 in docs, the curves and a refactor of model/pool.py, on a clean clone with an empty HOME on the same machine with nothing else running, took 5,434 s and 580.9 CPU minutes, ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif and slif8, every planted fault caught and exit 0, and its values.csv of every configuration equals that of the run of 21cc244 line for line.

## CI with the hard overload benches

Commit 78a3e09 adds converter_square and converter_step (14 runs), takes the step pacer out of SLIF's converter decks (measured at all 13 converter points in the section above), and gives the gain stages their keep-alive resistors (doc/notes/vce-hard-overloads.md). Its whole `.ci/run` on a clean clone with an empty HOME and shared/ beside it, on the same 8-core 2.0 GHz machine, took 6,088 s and 619.7 CPU minutes (`times` of the job), 556.5 sampled, against 5,508 s and 581.1 for commit 21cc244. Other runs shared the machine: about 40 short operating-point copies of the converter decks and a 18-minute converter_sine run in its first 10 minutes, two long mismatch runs at nice 19 throughout, and eight frontend_dc copies in its last 15 minutes, so these times are high by an amount that no run separated.

| bench | 21cc244 | 78a3e09 | why |
| --- | --- | --- | --- |
| converter_sine | 66.7 | 53.7 | no pacer (19,511 accepted points at tt, as in the study) |
| converter_ramp | 65.7 | 49.8 | no pacer |
| converter_overload | 39.1 in 7 | 33.9 in 7 | no pacer |
| converter_square, converter_step | | 24.1 and 31.4 in 7 each | new |
| clock_stopped | 22.4 in 7 | 38.1 in 7 | the same options, with the collector nodes' starting levels; not separated from the load beside it |
| frontend_dc | 122.4 | 112.8 | sample 15 lost its operating point after 0.8 CPU minutes |
| SLIF8 in all | 83.8 | 86.4 | the same decks |

It ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif8 and SIGNOFF FAIL for slif, exit 1. Every VCE row, ENOB, power, the bias loop, power-up and the ladder's tap error held; slif failed on three operating points that had converged on the cells before the keep-alive: frontend_dc's mismatch sample 15 and gain_offset's sample 9 at tt, and the model bench's DC block simulation in the ring fault's copy, which left that fault's row without a value, so the fault counts as not caught. A copy of each of the three converged once the gain stages' collector nodes started a Vbe under VCAS (the model's DC deck's first point, gain_offset's first point and frontend_dc's whole sweep, whose figures the datasheet gives), and the other 22 frontend_dc runs of the same CI run (the three corners and 19 samples) gave the same DNL, INL and OVR figures to the last digit with that line, in copies of their run folders. The next commit adds the line to frontend_dc, gain_offset and the model's DC deck; it has had no whole CI run. On commit 3861866, `signoff sim signoff/slif.toml gain_offset` converged in all 30 samples, with an offset sigma of 0.777 mV against the 1.0 mV limit.

The run is over the budget of 75 minutes and 450 CPU minutes, by 26 minutes and 170 CPU minutes, and the ratio to the budget's machine was not measured again. The pacer saved about 43 CPU minutes in the converter benches, as the study predicted, and the two new benches cost 55.5.

### Where a frontend_dc run's time goes

Copies of the run folder of `make mismatch_fast`'s sample 1 (commit 41e4954's deck, fast corner), each run by ngspice -b on one thread with `rusage all` added at the end of its control block, beside 6 to 12 other simulator runs on the 8 cores, so that their CPU times compare only roughly:

| copy | Newton iterations | CPU seconds | operating point | figures |
| --- | --- | --- | --- | --- |
| the deck as it runs (the operating point and 721 sweep points) | 3,626 | 225 | NaN message, dynamic gmin stepping fails, true gmin stepping converges | |
| the same with `noopiter` | 3,625 | 231 | the same | transfer.dat the same byte for byte |
| the same with `gminsteps=20` (ngspice's fixed spice3 gmin steps) | 370 | 18, lost | spice3 gmin stepping and source stepping fail, the transient operating point stops with 'timestep too small' at xbias.xqr1d | none |
| the operating point alone (`op` for the sweep) | 1,421 | 134 | as the deck | |
| the operating point alone, without the collector nodes' starting levels | 1,720 | 98 | converges with no NaN message and no gmin stepping | |

So the operating point takes about half of a sample's CPU and the 721 sweep points about three Newton iterations each for the rest; the matrix load, the npn models' evaluation, takes about 87 % of the analysis. The direct Newton iteration that `noopiter` skips ends after one iteration on a singular matrix, so skipping it saves nothing, and the fixed gmin steps lose the operating point. The collector nodes' starting levels cost this sample about 36 CPU seconds of its operating point and put it through gmin stepping, where without them it converges at once; they stay, because without them CI's sample 15 at tt and gain_offset's sample 9 lost their operating points (doc/notes/vce-hard-overloads.md). Nothing here was changed.

### The ratio to the budget's machine, measured again

This session's machine is another one of 8 cores: an AMD EPYC with 32 MiB of L3 cache (lscpu), not the 2.0 GHz machine of the runs above, so its times are compared with theirs only through a ratio.

- Commit 8085171's converter_sine at tt, on a clone of that commit after its own `make build` (`signoff sim signoff/slif.toml converter_sine --corner tt`), beside 8 to 11 other simulator runs (make mismatch_slow and make mismatch_fast with four jobs each, and copies of frontend_dc and converter folders): 1,204.7 s of ngspice's analysis time, 27,453 accepted and 9,277 rejected points, ENOB 5.658, and 1,303.8 s of user time for the whole `signoff sim` command with its preparation. ngspice's analysis time counts wall-clock time in this build (in copies of a frontend_dc folder beside other runs it read 315.0 s where `/usr/bin/time` gave 224.9 s of user time), so it reads high under load; the 27.9 minutes read on the 2.0 GHz machine in the session before were the same figure (1,674 s), so that machine's CPU time for the deck was at most that.
- Four copies of that run folder and four of the landed converter_sine's folder at tt from the CI run of commit d2338d9 (below), all eight started at once on the 8 cores with nothing else running, each by ngspice -b on one thread, timed by `/usr/bin/time` (user time): 19.5 to 20.7 CPU minutes for commit 8085171's deck (mean 20.1) and 12.5 to 13.3 for the landed deck (mean 12.9), so the older deck, with its step pacer, takes 1.56 times the landed deck's CPU under the same load.
- In the CI run of commit d2338d9 the landed deck took 9.6 CPU minutes at tt by the sampler, so under CI's own load commit 8085171's deck would take about 1.56 x 9.6 = 15.0 CPU minutes here.

The two ways of reading the ratio disagree with the load beside the deck: the same landed deck took 12.9 CPU minutes among the eight copies and 9.6 in CI. What in the load makes that third (the number of runs at once, or what they are) was not separated by a run, and the 15.0 minutes take the 1.56 between the two decks, measured among the copies, to hold under CI's load as well. Against the budget's 26 to 28 CPU minutes, the copies give a factor of 1.28 to 1.38 for this machine and CI's load gives 1.73 to 1.87. The second matches the same decks in the CI runs of the two machines: converter_sine took 17.9 CPU minutes a run in the CI run of commit 78a3e09 on the 2.0 GHz machine (with other runs beside it, so high by an amount that no run separated), whose own ratio to the budget's was about 1.0 or less (27.9 minutes of ngspice's wall-clock analysis time for commit 8085171's deck there), and 9.7 a run in the CI run of commit d2338d9 here, 1.85 times less. CI's load is what the budget is about, so the run below is scaled by 1.73 to 1.87.

## CI on the keep-alive cells, every operating point converging

The whole `.ci/run` of commit d2338d9 (the cells of commit 78a3e09, with the collector nodes' starting levels in frontend_dc, gain_offset and the model's DC deck, and the refactors of tools/gen_converter_benches.py, whose decks are byte-identical) on a clean clone with an empty HOME and shared/ beside it, on this session's 8-core AMD EPYC machine with nothing else running, took 3,400 s of wall time and 348.8 CPU minutes (`times` of the job), 310.3 sampled. It ended with SIGNOFF PASS for input_core (at 605 s), SIGNOFF OPEN for slif8 (at 1,677 s) and SIGNOFF OPEN for slif (at 3,398 s) with only pending items failing (inl_corners, folder_linearity, folder_knee and frontend_bandwidth), 5 of 5, 1 of 1 and 1 of 1 planted faults caught, and exit 0. slif's configuration started at 276 s, once `make merged` was done.

Every operating point converged: frontend_dc's 20 samples at tt (sample 15 at 0.3200 LSB of DNL and 0.3201 LSB of INL, as its copy gave), gain_offset's 30 samples (0.777 mV, as `signoff sim` gave on commit 3861866) and the ring fault's model bench, so that fault is caught again. Every other figure of its values.csv is the value that the CI run of commit 78a3e09 gave, to the digits that the README prints; converter_sine's, converter_ramp's and converter_overload's figures at fast also equal, to every digit, those of this session's `signoff sim` runs on commit 41e4954 (doc/notes/vce-hard-overloads.md, Step control).

By the sampler (the README's run-time table) the benches took 0.54 to 0.65 of their CPU in the run of commit 78a3e09 on the 2.0 GHz machine: converter_sine 29.0 against 53.7, frontend_dc 72.8 against 112.8, clock_stopped 21.2 against 38.1; SLIF8's share was 46.1 CPU minutes. converter8_fast at tt, timed by hand afterwards (`signoff sim signoff/long/slif8_long.toml converter8_fast --corner tt` beside make mismatch_long's eight jobs), took 11.0 CPU minutes (user time of the command), with 8,495 accepted points, 3.870 bits and the third harmonic at -28.76 dBc as before, so SLIF8's share with it is 57.1 CPU minutes here.

Scaled to the budget's machine by 1.73 to 1.87 (The ratio to the budget's machine, measured again), the run takes 98 to 106 minutes and 603 to 652 CPU minutes against the budget of 75 minutes and 450 CPU minutes, and SLIF8's share with the converter8_fast run 99 to 107 CPU minutes against its 60, so the budget is still not met, by about as much as before. Scaled instead by the eight copies' 1.28 to 1.38 it would take 73 to 78 minutes and 447 to 481 CPU minutes, at the budget's edge, which this note does not take as met. The levers of "Still over, and the next levers" above are still the next ones, less the pacer, which has landed.

The whole `.ci/run` of commit cf2d3f7, which differs from d2338d9 only in docs, notes and the reasons of signoff/pending, on a clean clone with an empty HOME and shared/ beside it on the same machine with nothing else running, took 3,208 s and 332.8 CPU minutes, ended with SIGNOFF PASS for input_core, SIGNOFF OPEN for slif and slif8 with only pending items failing, every planted fault caught and exit 0, and its values.csv of every configuration equals that of the run of d2338d9 byte for byte.

## The third attempt at the budget: step control and the operating points

The budget has now had three recorded attempts: the temperature rows and stage8_headroom's shunt (CI with no point run twice, commit 21cc244), the step pacer taken out of SLIF's converter decks after it was measured at every point (commit 78a3e09, CI of d2338d9), and the two levers below, which were what remained in the converter decks' own options. Each run is ngspice -b on one thread in a copy of a run folder of the CI run of commit cf2d3f7 (the decks of d2338d9), timed by `/usr/bin/time` (user time), five to eight runs at once on the 8-core AMD EPYC machine with nothing else running.

converter_sine and converter_ramp hold the encoder's d_cosim, for which ngspice lowers trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"). The control variable `xtrtol` overrides that:

| copy | accepted / rejected points | CPU | figures |
| --- | --- | --- | --- |
| converter_sine at tt, as it runs (trtol 1) | 19,508 / 5,754 | 520.8 s | ENOB 5.974, vce_max_v 1.232463 V |
| the same with xtrtol = 3 | 15,021 / 3,053 | 442.5 s | the same 128 codes, ENOB 5.974, vce_max_v 1.232145 V (-0.32 mV) |
| the same with xtrtol = 7 | 3,988 / 682, stopped | | 'timestep too small' at 212.6 ns, xbias.xqr1d |
| converter_sine at fast, xtrtol = 3 | 40, stopped | | 'timestep too small' at 2.53 ns, xbias.xqr1d |
| converter_ramp at fast, xtrtol = 3 | 40, stopped | | 'timestep too small' at 2.53 ns, xbias.xqr1d |

So a looser step saves 15 % of converter_sine at tt, about 8 CPU minutes over the six runs if it held everywhere, and it does not hold: at fast both decks stop 2.5 ns in. trtol stays at the 1 that ngspice sets. converter_overload, converter_square and converter_step set trtol = 0.5 themselves (with 1 the highest VCE read up to 1.4 mV low), so the override leaves them as they are.

The operating point, measured by the same decks with their transient cut to 2 ps:

| deck | operating point | whole run in CI (sampler) |
| --- | --- | --- |
| converter_sine at tt | 38.1 s | 9.6 min |
| converter_overload at tt | 40.5 s | 2.8 min |
| converter_overload at fast | 38.0 s | 2.4 min |
| converter_step at fast | 36.7 s | 2.3 min |
| clock_stopped at fast (itl2 = 500) | 114.6 s | 2.8 min |
| converter_overload at fast without the gain stages' collector nodesets | 22.6 s | |
| the same deck with `noopiter` | 32.1 s | |
| the same deck with `gminsteps=0` (source stepping alone) | failed: source stepping fails, then 'timestep too small' at xbias.xqr1d | |

Every one of these operating points starts with NaN in the self-heating's temperature limit, dynamic gmin stepping fails, and true gmin stepping converges. The collector nodesets cost converter_overload's operating point about 15 s, and they stay, because without them converter_step at fast and frontend_dc's sample 15 lost theirs (doc/notes/vce-hard-overloads.md). Skipping the direct Newton step gives at most 6 s a run, which over the 34 converter-family runs is under 4 CPU minutes, not separated from the load beside it, so it was not taken.

The levers that remain cut coverage: fewer mismatch samples, temperature points or converter samples than the rows ask, or coarser DC sweeps, whose one try lost a sample's run (doc/notes/frontend-dc-sweep.md). The budget is therefore not met after three recorded attempts, and it stands in signoff/pending (ci:budget). At the time of these tries its best figure was the run of commit cf2d3f7: 3,208 s and 332.8 CPU minutes here, 92 to 100 minutes and 576 to 622 CPU minutes scaled by 1.73 to 1.87, against 75 minutes and 450 CPU minutes (and so over the 85 minutes and 490 CPU minutes that SLIF8's sizing is held to as well), and SLIF8's 57.1 CPU minutes with a converter8_fast run, 99 to 107 scaled, against 60.

## CI on SLIF8's second sizing

The whole `.ci/run` of commit 8f7c840 (SLIF8's second sizing: the 160 ohm ring, combiners of 250 ohm with 250 uA tails, a 1 Tohm node shunt in SLIF8's converter decks, and comparator8's inputs at 0.5 V under AVDD with itl2 = 500; SLIF's cells and benches unchanged), on a clean clone with an empty HOME and shared/ beside it, on the 8-core AMD EPYC machine with nothing else running, took 3,123 s and 327.1 CPU minutes (`times` of the job), 292.0 sampled, and ended with SIGNOFF PASS for input_core (at 560 s), SIGNOFF OPEN for slif8 (at 1,614 s) and SIGNOFF OPEN for slif (at 3,120 s) with only pending items failing, 5 of 5, 1 of 1 and 1 of 1 planted faults caught, and exit 0. SLIF's and input_core's values.csv equal those of the run of commit cf2d3f7 byte for byte. SLIF8's runs took 45.7 CPU minutes by the sampler (46.1 before), and converter8_fast at tt took 9.9 CPU minutes by hand (`/usr/bin/time` of `signoff sim`, beside the make slif8_mismatch run), so SLIF8's share is 55.6 here. Scaled by 1.73 to 1.87 the run takes 90 to 97 minutes and 566 to 612 CPU minutes, and SLIF8's share 96 to 104 CPU minutes, so ci:budget now holds this run's figures, still over 75 minutes and 450 CPU minutes and SLIF8's 60.

The whole `.ci/run` of commit e8568f4 (the tree of 8f7c840 with docs, notes, plots and the reasons of signoff/pending, and a docstring reflowed in tools/gen_converter_benches.py whose decks are unchanged), on a clean clone with an empty HOME and shared/ beside it on the same machine, took 3,187 s and 333.0 CPU minutes (296.4 sampled). Five powerup8 step-check runs (ngspice on one thread each) shared the machine for its first 4 minutes, so its times are not those of CI alone. It ended with SIGNOFF PASS for input_core (at 634 s), SIGNOFF OPEN for slif8 (at 1,874 s) and SIGNOFF OPEN for slif (at 3,185 s) with only pending items failing, every planted fault caught and exit 0, and the values.csv of every configuration equals that of the run of 8f7c840 byte for byte. Scaled by 1.73 to 1.87 it takes 92 to 99 minutes and 576 to 623 CPU minutes, over the budget, as ci:budget records with the run of 8f7c840.

## CI on the coarse quads' keep-alive

The whole `.ci/run` of commit c80c041 (the coarse quads' keep-alive, the node-shunt checks and the rows of the common mode's ends and the crossing steps), on a clean clone with an empty HOME and shared/ beside it, on an 8-core Intel Xeon machine at 2.0 GHz, took 8,051 s and 723.7 CPU minutes (`times` of the job) and ended with SIGNOFF PASS for input_core (at 2,135 s), SIGNOFF OPEN for slif8 (at 5,473 s) and SIGNOFF FAIL for slif, so it did not pass. SLIF's configuration started at 1,403 s, because the extraction shared the machine. For its first 70 minutes the run shared the machine with SLIF8's third mismatch attempt (six ngspice runs at nice -5) and some design runs, so neither figure is CI's alone, and no clean-clone run of commit 7ce914a was timed on this machine to compare it with. The two causes of the failure and their fixes are in [coarse quads' collector nodes](coarse-quad-keep-alive.md); the tree after them has not run `.ci/run` whole in this session. The run's CPU sampler report (build/ci/cpu.txt) was read only for the totals above.

## The yardstick run of commit 7ce914a on the Intel Xeon machine

The whole `.ci/run` of commit 7ce914a (the tree before the coarse quads' keep-alive), on a clean clone with an empty HOME and shared/ beside it, on the same 8-core Intel Xeon machine at 2.0 GHz (one thread a core), took 6,464 s and 662.4 CPU minutes (`times` of the job; 601.8 sampled) and ended with exit status 0: SIGNOFF PASS for input_core (at 1,105 s), SIGNOFF OPEN for slif8 (at 3,795 s) and SIGNOFF OPEN for slif (at 6,461 s). SLIF's configuration started at 449 s. Of the sampled minutes SLIF's benches took 460.5, SLIF8's 101.5 and the input core's 3.3, and the preparation, layout checks, flow and tests 36.5. It is not a clean measurement: for about 80 minutes of the run up to six design runs of ngspice shared the machine (a DC study of the cascodes, four converter copies and five block copies, each on one thread at nice 5 for about 40 minutes and at nice 19 after that), and the unit tests ran once beside it. Commit 8085171's converter runs were not timed on this machine in this session, so the run is not scaled to the budget's yardstick here.

## The run of commit 9c508e0, stopped

The whole `.ci/run` of commit 9c508e0 (the folder tails at Nx=8, the operating range's rows, converter_recovery and the cascode floor bench) ran on a clean clone with an empty HOME and shared/ beside it on the same Intel Xeon machine, with a `make build` of another clone at nice 19 beside it for its first 30 minutes and, from 76 minutes in, five operating-point copies at nice 0. SIGNOFF PASS for input_core came at 1,274 s and SIGNOFF OPEN for slif8 at 3,315 s; SLIF's configuration started at 639 s. converter_square at slow and 85 C lost its operating point (doc/notes/folder-tail-margin.md), so SLIF's configuration could not pass, and the run was stopped at 86 minutes (5,184 s) with 537.2 CPU minutes sampled, of which SLIF's benches had taken 367.5 outside the new points, SLIF8's 93.4, the new converter_sine points at slow and 85 C and at fast and -20 C 35.3, converter_recovery's three 10.8 and the _common_mode points that had run 14.9. The frontend_dc points at the temperature ends and most of the hard-overload points had not run. No whole `.ci/run` of the tree after it, which returns the tails to Nx=4, ran in this session, so the run-time comparison with the yardstick run of commit 7ce914a has no second run here.

## CI on the operating range's rows, on the AMD EPYC machine

Three whole `.ci/run`s were made on clean clones with an empty HOME and shared/ beside them, one after the other on the same 8-core AMD EPYC machine, with nothing else running but, during the first, about 35 operating points of a scratch span deck of about a second each and one regeneration of the netlists in a scratch copy at nice 19.

| run | wall time | CPU minutes (`times` of the job) | sampled | SLIF starts | input_core, slif8, slif end | verdicts |
| --- | --- | --- | --- | --- | --- | --- |
| commit 7ce914a, the yardstick (the circuit and benches of commit 8f7c840) | 3,290 s | 357.2 | 322.6 | 251 s | 576, 1,871 and 3,287 s | SIGNOFF PASS input_core, SIGNOFF OPEN slif8 and slif with only pending items failing, exit 0 |
| commit 8667e14: the coarse quads' keep-alive, the _common_mode and crossing rows, the operating range's rows and converter_recovery | 3,905 s | 436.7 | 400.4 | 253 s | 532, 1,931 and 3,904 s | the same, with 5 of 5, 1 of 1 and 1 of 1 planted faults caught, exit 0 |
| commit 7c2ea90: the same tree with SLIF8's configuration on six jobs in place of two | 3,988 s | 476.0 | 437.7 | 277 s | 659, 805 and 3,986 s | the same, exit 0, and every value of the three values.csv that of the run of 8667e14 |

The run of commit 8667e14 gives every figure that the rows of the common mode's ends, the crossing steps and the operating range had in `signoff sim` on commit eeb6465, to the printed digit, and clock_stopped at fast its 1.389 V of the hand run. Against the yardstick it adds 615 s of wall time and 79.5 CPU minutes. By the sampler the new points take:

| points | runs | CPU minutes |
| --- | --- | --- |
| converter_square and converter_step at fast with the common mode 50 mV down and 5 mV up, at -20 and 85 C (the _common_mode rows) | 8 | 17.8 |
| the steps from twice full scale held at DC to 1.5 times full scale of the other polarity (the vce_cross rows), ended after the step's hold | 14 | 13.1 |
| the common mode's ends and the crossing steps together | 22 | 30.9 |
| converter_sine at slow and 85 C and at fast and -20 C | 2 | 20.1 |
| frontend_dc at tt at -20 and 85 C, at slow and 85 C and at fast and -20 C | 4 | 22.6 |
| converter_recovery at tt, slow and fast | 3 | 6.3 |
| the operating range's points together | 9 | 49.0 |

The other SLIF runs took 4.2 CPU minutes less than in the yardstick; no run separated that from the spread between two runs of the same decks. The two cold frontend_dc points take 8.0 and 8.8 CPU minutes against 2.1 and 3.7 at 85 C: after the operating point both sweeps fall back on true gmin stepping twice more (three "Dynamic gmin stepping failed" in each log, against one at the other points), as the slow corner's own point at -20 C does (4.9). So the common mode's ends and the crossing steps come within the 50 CPU minutes set for them, and the operating range's points take 49.0 against the 35 set for them. The wall time of the two cannot be separated by the sampler: together they add 10.25 minutes against 6 and 4.

The run of commit 7c2ea90 gave SLIF8's configuration all but two cores, to use the cores that stand idle while `make merged` extracts the input core and SLIF's configuration prepares it (about 5 runs on the 8 cores in the first 8 minutes of the run of 8667e14). SLIF8 then ended at 805 s in place of 1,931 s, but its runs slowed the extraction and the input core's checks, SLIF's configuration started 24 s later and its first runs about a minute later, and with 14 runs on the 8 cores in its first minutes SLIF's benches took 366.5 CPU minutes against 337.2. The two runs differ in that one setting alone, but which of its effects raised SLIF's CPU (the 14 runs on 8 cores, or the slower extraction before them) was not separated by a run. The change was taken back in the next commit, so the landed tree is that of commit 8667e14.

What ends each run is its schedule. signoff starts the points of each row in the order of the rows, and frontend_dc's temperature rows stand after the hard-overload rows in signoff/slif.toml, so its two cold points started at 2,884 and 2,906 s and were the last runs of the spec stage, which ended at 3,440 s, with the fault stage's 462 s after it. Moving those rows up to converter_sine's temperature rows, so that they start beside the converter runs, is the next lever on the wall time, at no CPU; it has not been run.

The budget's machine is one on which commit 8085171's converter runs take 26 to 28 CPU minutes. The run of commit 8f7c840 was scaled to it by 1.73 to 1.87 (The ratio to the budget's machine, measured again), and the yardstick here, on the same circuit and benches, took 1.053 times that run's wall time and 1.092 times its CPU. Scaled by those ratios, the run of commit 8667e14 takes 107 to 116 minutes and 692 to 748 CPU minutes on the budget's machine, against 75 minutes and 450 CPU minutes, and the yardstick 90 to 97 minutes and 566 to 612. So on a machine of that speed the whole run would end only 4 to 13 minutes inside CI's 120, and a whole `.ci/run` of commit 8667e14 on the 8-core Intel Xeon machine did not end within them.

## The cold frontend_dc sweeps' fallbacks

Copies of the run folders of frontend_dc at fast and -20 C (and, where named, tt at -20 C, tt, slow and tt's sample 1) from the CI run of commit 8667e14, each run by ngspice -b on one thread with one change, beside 2 to 8 other such runs on the 8 cores, timed by `/usr/bin/time` (user time). The deck as CI runs it took 477 s at fast and -20 C, with three gmin-stepping sequences in its log: the operating point's and two fallbacks.

| copy | gmin sequences | CPU s | what it shows |
| --- | --- | --- | --- |
| the sweep stopped at -0.6 V, the start of the recorded pass | 3 | 409 | the recorded pass of 480 points takes about 70 s |
| stopped at -0.2 V | 3 | 401 | |
| stopped at -0.01 V (the operating point and four steps) | 3 | not timed | both fallbacks come in the first four steps after the operating point |
| `itl2` 150 | 3, stopped before the end | | the fallbacks come with three times the iterations a step |
| `itl2` 400 | 1, stopped after 8 minutes still in the first | | |
| `gminsteps=10` (ngspice's fixed gmin steps) | | 66, lost | spice3 gmin stepping and source stepping fail |
| `noopiter` | 3 | 467 | |
| the approach to -0.6 V at 10 mV steps (540 points in place of 721) | 3 | 442 | |
| the gain stages' collector nodes without their starting levels | 3 | 343, and 333 at tt and -20 C | the starting levels cost about 130 s, but do not cause the fallbacks |
| `op` alone, printing every comparator's slave latch | | 137 | every slave sits within 10.4 uV of balance, at the latched pair's unstable point, because the deck without mismatch is symmetric |
| a starting level on each slave's SN (21 nodes) | 1 after 5.5 minutes, stopped | | the operating point's dynamic gmin stepping had not ended after 5.5 minutes at fast and -20 C and at tt, and at slow it ended and fell back once more |
| 50 uA out of each slave's SN at the first point, fading to nothing over the next four | 3 at slow and at tt and -20 C, 212 s at tt with 1 | | the slaves' balance is not the cause of the fallbacks |

So the two fallbacks cost about 270 CPU seconds at each cold point, and none of these changes removes them; the slaves' balance at the operating point is real but not their cause, which no run found. No change was kept. The cold points' CPU stands, and with it the operating range's 49.0 CPU minutes against 35.

## CI on the redrawn core, on the AMD EPYC machine

A whole `.ci/run` of commit d8fa2b7 (frontend_dc's rows moved up, the ladder of four 28 um strips a segment and the Nx=2 sinks) ran on a clean clone with an empty HOME and shared/ beside it, on the 8-core AMD EPYC machine with nothing else running: 4,328 s and 480.4 CPU minutes (`times`), 445.0 sampled, exit 0. input_core gave SIGNOFF PASS at 483 s, slif8 SIGNOFF OPEN at 2,248 s and slif SIGNOFF OPEN at 4,326 s with only pending items failing (120 of 124 rows; the four open are folder_linearity, folder_knee, inl_corners and frontend_bandwidth), and 5 of 5, 1 of 1 and 1 of 1 planted faults were caught.

| configuration | sampled CPU minutes, commit 8667e14 | commit d8fa2b7 | ratio |
| --- | --- | --- | --- |
| slif, spec | 329.2 | 361.9 | 1.10 |
| slif, faults | 8.2 | 11.5 | 1.40 |
| slif8, spec (circuits and benches unchanged) | 52.4 | 61.3 | 1.17 |

SLIF8's configuration did the same work in both runs and took 17 % more CPU, and benches that the redraw does not touch moved more than the converter benches did (bias8_loop 4.7 to 9.3, clock8_stopped 2.5 to 5.3, frontend_noise 4.7 to 7.5 CPU minutes), so the machine gave less per CPU minute on this day, and the two runs do not compare as runs on one machine. Against 8667e14's run, SLIF's spec runs rose by less than SLIF8's. What the redraw itself costs was not separated by a run on one machine, and so neither was whether the operating range's and the redraw's budgets hold.

The schedule did what it was moved for: frontend_dc's four temperature points now start beside the converter runs at about 34 minutes into the first runs and end by 45, where they had started at 2,884 s. The spec stage still took 3,463 s, and the faults 644 s against 462, with the slif8 configuration ending 317 s later than in 8667e14's run.

## The same decks on an Intel Xeon machine at 2.6 GHz

A whole `.ci/run` of commit 892e105, whose circuit and benches are those of commit d8fa2b7 (it changes the datasheet and a note only), ran on a clean clone with an empty HOME and shared/ beside it, on an 8-core Intel Xeon machine at 2.6 GHz with 48 MiB of L3 cache (lscpu) and nothing else running. It took 4,212 s and 466.5 CPU minutes (`times`), 431.1 sampled, and ended with exit 0. input_core gave SIGNOFF PASS at 562 s, slif8 SIGNOFF OPEN at 1,923 s and slif SIGNOFF OPEN at 4,211 s, with only pending items failing (120 of 124 rows, the same four open), and 5 of 5, 1 of 1 and 1 of 1 planted faults were caught. SLIF's configuration started at 254 s.

| configuration | sampled CPU minutes, commit d8fa2b7, AMD EPYC | commit 892e105, Intel Xeon at 2.6 GHz |
| --- | --- | --- |
| slif, spec | 361.9 | 356.8 |
| slif, faults | 11.5 | 9.9 |
| slif8, spec | 61.3 | 53.6 |

After the run, commit 8085171's converter_sine at tt was run on this machine alone, on a clone of that commit after its own `make build` (`signoff sim signoff/slif.toml converter_sine --corner tt` under `/usr/bin/time`). It took 1,152 s of user time (19.2 CPU minutes) and 19.2 minutes of wall time, and gave ENOB 5.658 as before. Against the budget's 26 to 28 CPU minutes for that deck, this machine is faster by 1.35 to 1.46, which puts this run at 95 to 102 minutes and 632 to 680 CPU minutes on the budget's machine. On the AMD EPYC machine, the deck run alone or among copies gave a smaller factor than CI's load did (The ratio to the budget's machine, measured again). Scaled through the run of commit d8fa2b7 on that machine, as that run was scaled, this run takes 115 to 125 minutes and 739 to 799 CPU minutes, or 99 to 107 and 632 to 683 if SLIF8's 1.17 on that day was the machine's. Which of these readings holds for CI's load on this machine was not separated by a run, and every one of them is over the budget of 75 minutes and 450 CPU minutes.

A whole `.ci/run` of commit b3a3953 (a note, the README and signoff/pending changed on top of commit 892e105, no circuit or bench), run on the same machine on a clean clone with an empty HOME, shared/ beside it and CI=true, took 4,624 s and 522.2 CPU minutes and ended with exit 0. SLIF's and SLIF8's values.csv were the same as those of the run of commit 892e105. Its per-bench samples were not kept, and what made it 10 % longer than that run was not separated by a run.

A whole `.ci/run` of commit 6f17e52 (documents only on top of commit b3a3953), run on the same machine on a clean clone with an empty HOME, shared/ beside it and CI=true, took 4,825 s and 544.8 CPU minutes (`times`), 507.4 sampled, and ended with exit 0. input_core gave SIGNOFF PASS at 596 s, slif8 SIGNOFF OPEN at 2,879 s and slif SIGNOFF OPEN at 4,823 s, with only pending items failing (120 of 124 and 26 of 34 rows), and 5 of 5, 1 of 1 and 1 of 1 planted faults were caught. SLIF's configuration started at 258 s. By the sampler SLIF's rows took 405.6 CPU minutes, its faults 9.6 and SLIF8 78.4 (`tools/runtime_table.py`), against 356.8, 9.9 and 53.6 for the same decks in the run of commit 892e105; frontend_dc grew from 99.2 to 133.8 and bias8_loop at tt from 4.8 to 12.6. The decks and the tree's circuit are the same in the three runs of this machine, and what made each simulator run take more CPU time in this one was not separated by a run. Through the factor of 1.35 to 1.46 from converter_sine of commit 8085171 this run is 109 to 117 minutes and 738 to 794 CPU minutes on the budget's machine, over the budget of 75 minutes and 450 CPU minutes.
