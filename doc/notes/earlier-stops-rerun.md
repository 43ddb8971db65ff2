# Earlier converter stops rerun under the present step options

Three circuit changes were kept out of spice/ because a whole-converter bench then stopped at the fast corner. The ring's series resistors fitted to the taps' delays (ring-delay-series-fit.md) stopped powerup and failed converter_ramp's operating point, and the folders sized against their own parts (front-end-mismatch-contributors.md) stopped converter_sine. Commit 18ef07e gave the two converter benches a 100 ps maximum step, a step pacer through every clock edge and one .ic node a slave latch in place of two, and powerup kept its options. Each of the three stops was run again on the benches of 18ef07e, before any change to the circuit for it. The changes stay out of spice/, and the scratch cells of this note are not in the repository.

You can read every figure below as that of an ngspice run of the bench's deck in a scratch folder, not of `signoff sim`. Each folder held the fast corner's model header as signoff writes it (ff MOS, best-case resistor, capacitor and HBT models, 85 C, AVDD 2.7 V, DVDD 1.26 V), the deck with the top level inlined, one thread, and signoff's cells file for the landed circuit with the cells named below replaced. The input core is the extracted one with its parallel units merged, and every other cell is a schematic. CPU is the user time that /usr/bin/time gave on the 8-core machine, which other design runs shared throughout, so it reads higher than on a quiet machine.

## Power-up with the fitted ring

Earlier, powerup at fast with the fitted ring stopped with 'timestep too small' at 2.171 us, 'trouble with' the gain-stage cascode xcore.xqcp9, and the same deck with a 2 ns maximum step ran to its end.

The runs here use benches/powerup.spice as generated at 18ef07e (Gear, KLU, itl4=100, 5 ns maximum step, uic), with the interp_ring cell of commit c007c18 (1.74k at the driver taps and 483 ohm at p = 1 and p = 3) in the cells file. Run B adds trtol=1 to the deck's .option line. The deck holds no XSPICE device, so ngspice otherwise keeps its default trtol of 7 there. Runs C and D are checks, with a 2 ns maximum step on the fitted ring and with the landed ring.

| run | ring | options | end of the run | vce_max_v | vce_early_v | vce_late_v | vce_reference_first_v | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | fitted | as generated | stops at 2.171 us, 'timestep too small', 'trouble with' xcore.xqcp9 | 1.1887 V up to the stop | 1.1887 V | not reached | not reached | 24 s |
| B | fitted | trtol=1 added | stops at 2.170 us, same message and device | 1.1887 V up to the stop | 1.1887 V | not reached | not reached | 23 s |
| C | fitted | 2 ns maximum step | 27.8 us | 1.4250 V | 1.4250 V | 1.4250 V | 1.4250 V | 579 s |
| D | landed | as generated | 27.8 us | 1.4254 V | 1.4254 V | 1.4253 V | 1.4253 V | 262 s |

trtol = 1 does not move the stop, so the power-up stop with the fitted ring is not one that the options of 18ef07e reach. Runs A and B each logged six 'singular matrix' warnings at the internal node of a fitted series resistor (xring.xser1, node #i1) before they stopped, and runs C and D logged none. A 2 ns maximum step still runs through, with figures within 0.4 mV of the landed ring's, at 2.2 times its CPU.

## converter_ramp with the fitted ring

Earlier, converter_ramp at fast with the fitted ring alone failed its operating point ('Transient op failed, timestep too small').

Run E uses benches/converter_ramp.spice as generated at 18ef07e with the transient cut to 30 ns (`tran 5p 30n 0 100p`, power from 25 to 30 ns) and the fitted ring in the cells file. Run F holds each slave latch by both nodes, as the bench did before 18ef07e, with the transient cut to 1 ns, to see whether the operating point fails again. Run G is E with the landed ring. Run H is E at the bench's full 720 ns.

| run | ring | slave hold | transient | operating point | end of the run | vce_max_v | power from 25 ns to the end | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| E | fitted | one node | 30 ns | dynamic gmin stepping failed, true gmin stepping completed | 30 ns | 1.4280 V | 60.28 mW | 134 s |
| F | fitted | two nodes | 1 ns | dynamic gmin, true gmin and source stepping failed, then 'Transient op failed, timestep too small', 'trouble with' xbias.xqr1d | no time point | none | none | 160 s |
| G | landed | one node | 30 ns | as E | 30 ns | 1.4280 V | 60.28 mW | 140 s |
| H | fitted | one node | 720 ns | as E | 720 ns, no missing code, codes 0 to 63 | 1.4280 V | 58.63 mW | 1,827 s |

The operating point converges now because each slave latch is held by one node. The step options do not enter the operating point, and with both nodes held the same netlist fails again, with ngspice naming the VBH reference's collector diode. Over the first 30 ns the fitted ring gives the landed ring's VCE and power to the printed digits, and at its full length the bench runs to its end with every code present (benches/post_converter.py on run H's codes).

## converter_sine with the folder try

Earlier, a scratch clone of commit bfd0711 with the folder try ran converter_sine at fast up to 567.7 ns, where it stopped with 'timestep too small' 0.17 ns after a sampling edge, at the VBH reference's collector diode (xbias.xqr1d).

The try's cells were rebuilt here as scratch copies of the present spice/folder.spice, spice/coarse.spice and spice/bias.spice from the description in front-end-mismatch-contributors.md. Every resistance and current is the landed one. Each new length comes from the kit's rppd at tt (260 ohm a square and 35 ohm um of end resistance at each end), which gives the landed lengths their resistances.

| device | landed | scratch copy |
| --- | --- | --- |
| folder input pairs | 4 Nx=1 units a side | 8 Nx=1 units a side |
| folder tails, the dummy's included | 1 Nx=1 unit over rppd w=1u l=10.5u (2.8k) | 4 Nx=1 units over rppd w=2u l=21.27u (2.8k) |
| folder degeneration | rppd w=2u l=2.81u (400 ohm) | rppd w=4u l=5.89u (400 ohm) |
| folder loads | rppd w=2u l=12.04u (1.6k) | rppd w=4u l=24.35u (1.6k) |
| overrange quads (coarse_edge_quad) | 8 Nx=1 units a transistor | 24 Nx=1 units a transistor |
| VBH reference resistor (xbias.xrr1e) | rppd w=1u l=13.2u (3.5k) | rppd w=2u l=26.67u (3.5k) |
| bias mirror PMOS (xbias.xpd, xbias.xpm1) | junction areas | unchanged, since the landed cell has them |

Where the description leaves a size open, the plainest reading was taken. The dummy pair keeps one unit a device, because it is not an input pair, but its tail is built like the others, because the note names each tail. The coarse channel's one-fold and window stages, and the overrange quads' tails, loads and cascodes, are unchanged.

Run I uses benches/converter_sine.spice as generated at 18ef07e with the transient cut to 600 ns (`tran 5p 600n 0 100p`, power from 25 to 600 ns). Run J is a check with the deck of the commit before (a88c736), which has a 50 ps maximum step, no pacer and both nodes of each slave held, cut to 600 ns in the same way. Both decks hold the encoder's XSPICE devices, so ngspice runs both at trtol = 1.

| run | deck | operating point | end of the run | vce_max_v | power, 25 to 600 ns | accepted and rejected time points | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- |
| I | 18ef07e | dynamic gmin stepping failed, true gmin stepping completed | 600 ns | 1.4484 V | 59.89 mW | 23,491 and 7,530 | 1,938 s |
| J | a88c736 | as I | 600 ns | 1.4485 V | 59.88 mW | 21,061 and 4,711 | 1,652 s |

Both runs pass 567.7 ns and reach 600 ns. Because run J also runs through, these runs do not show that the earlier stop came from the step control. The earlier run simulated the input core unit by unit, since bfd0711 came before the merged netlist (commit bb8fe5b), and it had no starting levels for the ladder taps, so its steps differed from these from the operating point on. What they do show is that on the present netlist the folder try runs past the point of the earlier stop under both sets of options.

## What was not run

No full-length converter_sine was run with the folder try or with the fitted ring, so it has no ENOB, and converter_sine was not run at tt or slow with it. The tt operating point, which earlier needed the 10 Gohm node shunt, bias_loop at fast and frontend_dc at slow with the fitted ring were not rerun. powerup ran only at fast, and clock_stopped was not run. No run used the unit-by-unit input core. The VCE figures here are not comparable with the results table's, which come from full-length runs under the earlier options.
