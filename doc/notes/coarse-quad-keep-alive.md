# Coarse quads' collector nodes and the node shunt

## Failure

The hard-overload rows (converter_square, converter_step) read 1.466 V at most at fast, but only because of the 10 Gohm node shunt (`rshunt=1e10`) that those decks carry for their operating point. The four inner coarse quads (coarse_quad: xq24, xq40, xqlo, xqhi) had no keep-alive. Beyond a quad's threshold both units on one of its collector nodes are off, so that node had no DC path but the shunt, and the shunt set the level it floated to. With the shunt a thousand times weaker the same decks at fast read 1.528 V on the high coarse quad's tap unit (xcoarse.xqhi.xqb2_1) after the rising step and 1.531 V on the low one's (xcoarse.xqlo.xqa2_1) after the falling step, over the specification's 1.5 V.

## Fix

Each coarse quad has a keep-alive resistor from each collector node to VSS, as the gain stages have: rhigh, 0.5 um by 36 um (108k), about 14 uA at 2.7 V. The cascode then never stops and the node stays a Vbe under VCAS. Both sides carry the same current, so the thresholds do not move. The coarse channel is a schematic cell, so the core's drawing is unchanged. SLIF8's coarse8 uses the same quad, so its eight quads have the resistors too.

## Runs

Copies of the run folders of `signoff sim signoff/slif.toml converter_step` and `converter_square` at fast (commit 7ce914a's tree, extracted core), each run by ngspice -b on one thread, with the node shunt and the keep-alive as listed and every other line the same:

| deck, point | part | before, shunt 1e13 | after, shunt 1e13 | after, shunt 1e10 (the deck's) |
| --- | --- | --- | --- | --- |
| converter_square, fast | rising step from -0.8 V at DC | 1.5281 V, xcoarse.xqhi.xqb2_1 | 1.4639 V, xcmphi.xqp3 | 1.4639 V, xcmphi.xqp3 |
| converter_square, fast | square wave | 1.4664 V, xcmplo.xqp3 | 1.4656 V | 1.4656 V |
| converter_step, fast | falling step from +0.8 V at DC | 1.5313 V, xcoarse.xqlo.xqa2_1 | 1.4644 V, xcmplo.xqp3 | 1.4644 V, xcmplo.xqp3 |
| converter_step, fast | twice full scale near Nyquist | 1.4366 V, xbias.xqf2 | 1.4364 V | 1.4363 V |
| converter_step, fast | 1.5 times full scale near Nyquist | 1.4366 V, xbias.xqf2 | 1.4363 V | 1.4363 V |
| converter_square, fast at -20 C | rising step from -0.8 V at DC | 1.4719 V, xcoarse.xqhi.xqb2_1 | 1.3803 V, xcmplo.xqp1_1 | 1.3803 V, xcmplo.xqp1_1 |
| converter_square, fast at -20 C | square wave | 1.3904 V, xcmphi.xqp2_1 | 1.3905 V | 1.3905 V |
| converter_step, fast at -20 C | falling step from +0.8 V at DC | 1.4780 V, xcoarse.xqlo.xqa2_1 | 1.3792 V, xcmphi.xqp2_1 | 1.3792 V, xcmphi.xqp2_1 |
| converter_step, fast at -20 C | twice full scale near Nyquist | 1.3627 V | 1.3625 V | 1.3624 V |
| converter_step, fast at -20 C | 1.5 times full scale near Nyquist | 1.3541 V | 1.3540 V | 1.3539 V |

With the keep-alive no coarse quad device is the highest in any part, and the shunt at 1e10 and at 1e13 gives every figure within 0.14 mV, so the shunt no longer sets a VCE. The highest devices are again the overrange comparators' preamp tails, one Vbe under the overrange quads' outputs, which their 30 uA bleeders hold (doc/notes/vce-hard-overloads.md).

frontend_dc at tt on the same cells, and a copy of its run folder with the two resistors taken out of the coarse quad, give every coarse threshold the same to the 0.01 mV that the bench prints (-99.67, +99.67, -299.17, +299.17, -398.98 and +398.99 mV), and the same DNL, INL and LSB. frontend_ac's coarse lead over the fine path is 21.1, 12.3 and 45.1 ps at tt, slow and fast with the resistors and 20.5, 11.7 and 44.1 ps without them, against the 200 ps design target, and the front end's bandwidth moves by less than 0.1 %.

## Collector nodes that two units share under a cascode

Each such node carries one unit of each pair of a quad, and both are off on one side of the quad's threshold. Every one now has a DC path of its own.

| cell | instances | nodes | path that keeps the cascode on |
| --- | --- | --- | --- |
| gain stage (input_core, drawn) | G0 to G15 | sp and sn of each, 32 nodes | 108k rhigh to VSS (xrkp, xrkn), drawn in the stage cell |
| coarse_quad (coarse) | xq24, xq40, xqlo, xqhi | sp and sn of each, 8 nodes | 108k rhigh to VSS (xrkp, xrkn) |
| coarse_edge_quad (coarse) | xqbot, xqtop | sp and sn of each, 4 nodes | 30 uA rhigh bleeders to VSS (xrbp, xrbn) |

No other SLIF cell has a cascode over a shared collector node. The folders' and the coarse stages' pairs load their resistors directly, and their dummies have tails of their own. In the comparator the clock pairs steer the tail into the emitters of the input and latch pairs (mt, ml, st and sl), and the side that the clock turns off keeps its emitter node a Vbe under the pair's bases through the pair's own junctions. converter_sine runs without a shunt, and its highest VCE at fast (1.393 V) is not on a clock pair.

SLIF8's 36 gain stages (input_core8) have the same quads with no keep-alive, 72 such nodes. SLIF8's converter decks hold a 1 Tohm shunt for their operating point, and whether it sets a figure there has not been run.

## Node shunts

Every SLIF deck that holds a node shunt keeps it, because the operating point still needs it: copies of converter_square's deck with the keep-alive and no shunt lost the operating point at tt and at tt and 85 C by every stepping method, ngspice naming the VBH reference's diode xbias.xqr1d, while the same copies converged at fast, at fast and -20 C, at tt and -20 C and at slow. So each deck was run once at fast with its shunt a thousand times weaker, each a copy of a run folder of `signoff sim` on the keep-alive cells run by ngspice -b on one thread, every other line the same:

| deck | shunt | what moved at fast with it a thousand times weaker |
| --- | --- | --- |
| converter_square | 1e10 | every VCE by 0.01 mV or less, also at -20 C; the same codes and OVR |
| converter_step | 1e10 | every VCE by 0.14 mV or less, also at -20 C; the same codes and OVR |
| converter_ramp | 1e10 | the highest VCE by 0.07 mV; the same 135 codes |
| converter_overload | 1e12 | every VCE by 0.02 mV or less; the same codes and OVR |
| frontend_dc | 1e10 | DNL and INL by 0.0001 LSB, the LSB by 0.001 mV, every coarse threshold by 0.03 mV or less, D and OVR the same |
| frontend_ac | 1e10 | the bandwidth by 0.001 %, the coarse lead by 0.01 ps |
| gain_offset, first sample | 1e10 | the offset by 0.0003 mV |
| folder_offset, first sample | 1e10 | every crossing's offset by 0.003 mV or less |
| the model's DC deck (model/decks.py) | 1e10 | every master's crossing by 0.012 mV or less |
| the model's transient deck (model/decks.py) | 1e10 | every zero crossing of the stages, folders, coarse quads and masters by 0.2 ps or less |

No VCE moved by more than 1 mV, no DC figure by more than 0.01 LSB or 0.1 mV, and no code changed, so none of these shunts sets a figure on the present cells. Each deck's comment names its run.

## The common mode's ends and the crossing steps

converter_square and converter_step take three parameters that rows set: cm_offset moves the input common mode from REFT - 0.1875 V, step_level is the level that the first 100 ps edge goes to (twice full scale of the other polarity unless a row sets it), and stop_time ends the run. The _common_mode rows run both whole decks at fast and at fast and -20 C with the common mode 50 mV down and 5 mV up, the ends of the datasheet's range. vce_cross_rise and vce_cross_fall step from -0.8 V or +0.8 V held at DC to +0.6 V or -0.6 V, each from its own operating point, and end the run after the half period that follows the edge (19.82 ns), before the first valid word, so they judge VCE alone. They run at every corner and at both ends of the temperature range.

Before the rows were written, copies of the same run folders on the keep-alive cells, with the input edited as the parameters set it, gave these figures (ngspice -b on one thread each):

| run | highest VCE | device |
| --- | --- | --- |
| rising step, common mode 50 mV down, fast | 1.4787 V | xfd.xqt3_1, a folder's pair-3 tail |
| square wave after it | 1.4787 V | xfa.xqt0_1 |
| falling step, common mode 50 mV down, fast | 1.4778 V | xfa.xqt0_1 |
| rising step, common mode 5 mV up, fast | 1.4639 V | |
| the same, 50 mV down, fast and -20 C | 1.3824 V (rising step), 1.3920 V (square wave) | |
| step from -0.8 V to +0.6 V, fast | 1.4698 V | xfd.xqt3_1 |
| step from +0.8 V to -0.6 V, fast | 1.4694 V | xfa.xqt0_1 |
| the same two steps at tt, -20 and 85 C, slow and fast -20 C | 1.3665 V at most (fast, -20 C) | |

D and OVR were right in every whole run. With the common mode 50 mV down the folder tails keep about 21 mV under the 1.5 V limit at 2.7 V and 85 C, under the project's 30 mV target, so the datasheet states that margin at the lower end of the range. The crossing steps keep 30.2 and 30.6 mV at fast, and 29.9 and 30.1 mV with trtol halved, so they sit at the target. Halving trtol (0.5 to 0.25) moved converter_square's and converter_step's figures at fast on the keep-alive cells by 0.78 mV at most (the falling step, 1.4644 to 1.4652 V), the runs with the common mode 50 mV down by 0.71 mV at most and the crossing steps by 0.48 mV at most, with the same codes wherever words are judged.

## CI on the keep-alive cells

The whole `.ci/run` of commit c80c041 on a clean clone with an empty HOME and shared/ beside it failed in signoff/slif.toml, for two causes, both fixed in the tree since:

- The eleven _common_mode and vce_cross_fall rows did not run. signoff reads a row's parameter as used only where the deck names it in braces, and the decks named cm_offset and the falling step's level inside expressions without them. Each deck now names the two parameters in braces once, in `.param input_cm = {cm_offset}` and `.param fall_level = {step_level}`, and its sources use those names, so the matrix is the CI run's. A first fix put the offset on a source under both sides of the input (commit cfdd602); `signoff sim signoff/slif.toml converter_square converter_step` on it lost the operating point at tt in both decks and at fast in converter_step, where the CI run had converged, so that fix was dropped. converter_square's rising step had its level in braces already, and its vce_cross_rise rows ran in the CI run and were met. Of the final decks' _common_mode and vce_cross_fall points, `signoff sim signoff/slif.toml converter_step --corner slow --at step_level=-0.6 --at stop_time=1.98235e-08 --at temp=85` on commit d1a9afc ran the falling crossing step at slow and 85 C (1.2020 V) and two points with the common mode also moved (1.2041 and 1.2036 V), each converging; the others did not run under signoff in this session, and the copies above, whose inputs were edited to the same levels, are their figures.
- clock_stopped at fast lost its operating point (dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with 'timestep too small' at xbias.xqr1d). A copy of that run folder with the coarse quads' collector nodes started a Vbe under VCAS (.nodeset, as the gain stages' are) converged by true gmin stepping, as did one with a 1 Tohm node shunt; the deck takes the starting levels, so no shunt is added. The whole run at fast with them, a copy of the run folder run by ngspice -b, read 1.389 V, as the run of commit 8f7c840 did. The deck's other six points converged in the CI run without them; with them the operating point alone (copies cut to 0.2 ns) converged at tt, slow, tt and 85 C and fast and -20 C, and tt and -20 C and slow and 85 C were not run.

Every other row that ran in it was met or is in signoff/pending, and input_core.toml and slif8.toml ended with SIGNOFF PASS and SIGNOFF OPEN. The run shared the machine with the third SLIF8 attempt's mismatch runs (doc/slif8-budget.md) for its first 70 minutes, those at nice -5, so its wall time (8,051 s) and CPU minutes (723.7, `times` of the job) are not CI's alone, and it was not compared with a clean-clone run of commit 7ce914a on the same machine.

The whole `.ci/run` of commit 8667e14, whose decks carry both fixes and the starting levels below, ran every one of those rows and clock_stopped at fast on a clean clone, and ended with SIGNOFF OPEN for slif with only pending items failing (doc/notes/ci-history.md, CI on the operating range's rows). clock_stopped at fast read the 1.389 V of the copy, and the _common_mode and crossing rows the figures of the `signoff sim` run below.

## Starting levels in the hard-overload decks

With the common-mode offset named in `.param input_cm = {cm_offset}`, converter_square's operating point at slow and 85 C failed by every stepping method on the Intel Xeon machine, ngspice naming xbias.xqr1d, where commit c80c041's deck had converged by true gmin stepping. The two run folders differ in that line and in the path of the encoder's compiled model (each clone's own build of the same source), so those two were not separated by a run. A copy of the run folder from the whole `.ci/run` of commit 9c508e0 with the folder tails put back to Nx=4 and the transient cut to 2 ps failed too, and converged once the coarse quads' collector nodes also started a Vbe under VCAS, as clock_stopped's do (ngspice -b). converter_square, converter_step and converter_recovery, whose operating points hold twice full scale at DC, now start those eight nodes there. The other converter decks are as they were in the CI run of commit c80c041, where every one of their points converged. The landing CI of commit 67af029, whose deck and cells are those of the failing copy, passed on a machine that this note does not identify; why the same deck converges there and not here was not separated by a run.
