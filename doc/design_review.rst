Design review
=============

The plan was reviewed before design work by three passes that had no part in it, each hunting one kind of fault (ordinary operation, limits and mode changes, the budgets) by hand calculation, without circuit simulation. The table keeps each finding with its failing case, the fix, and the test or run that now covers it. R13 was found while the front end was designed, and it changes the plan. The implemented changes (R13, the VCAS and tail lines, self-heating off, the comparator, clock buffer and coarse channel) then went through one more independent pass by hand calculation, without simulation, which gave R14 to R21. Those are open unless the table says otherwise. The first cut, whole, was read once more by hand calculation without simulation, which gave R22 to R26, and four cases came from a second reading of the plan (S1 to S4). Each of these was then run on the shortest bench that shows it. The landed corners work was read against the specification once more, with one whole CI run on a slower machine, which gave R27 to R33. The landed model, encoder and datasheet were read once more in the same way, with one whole CI run on the slower machine, which gave R34 to R41. The landed time-step work was read once more, which gave R42 to R45. The redraw of R33, the model's mismatch and SLIF8's first cut were read once more, which gave R46 to R55: SLIF's R46, R48 and R55 are below, and SLIF8's findings go with its own table. The landings up to commit f222863 were read once more, with the converter deck driven beyond the inputs that CI used, which gave R65 below. The next reading of the landings, with the converter deck driven from a DC overload, by a square wave and by sines from their negative peak, gave R66 to R69.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Comparator 15 on the tap three quarters from FD+ to FA- switches at transitions 17, 33, 49 and 1, so every code reads one low and code 63 never appears.
     - major
     - Comparator j switches at transitions j + 1, j + 17, j + 33 and j + 49. Comparator 0 reads the complement of fine signal 15. f4 was comparator 15, and is now bit 4 of the fine code read in the window of the ring that holds the edge (R37).
     - frontend_dc prints the decoded code at the middle of codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63 and decode_errors; converter_ramp prints missing_codes; encoder_tb drives every code and the wrap through the model into the encoder.
   * - R2
     - Transitions 1 and 63 interpolate toward crossings that no stage makes, and a nearly square fold moves the p = 1 and 3 taps by 0.6 to 0.7 LSB.
     - major
     - The gain stage (11.5 mV of degeneration on a 0.4 V saturated swing) and the folder pair (50 mV of degeneration) together set a knee that the DC transfer shows. The systematic DNL is 0.11 LSB at tt without mismatch.
     - frontend_dc at every corner prints dnl_code1_lsb and dnl_code62_lsb; folder_knee prints the folder gain, the linearity error over 37.5 mV and the knee.
   * - R3
     - At 2.7 V and 85 C the folder tails and sinks see 1.57 to 1.71 V of VCE, and at 2.3 V and -20 C the comparator preamp tails are starved.
     - blocker
     - Every sink under an AVDD-hung node sits on VBH with 0.35 V on its emitter resistor. The followers after the folders are removed (R13).
     - stage_headroom at slow and fast; vce_sine and vce_ramp at every corner.
   * - R4
     - CML clock levels hung from AVDD give the receiver's tail 1.87 V of VCE at fast.
     - major
     - CLKP and CLKN arrive around 1.6 V, independent of AVDD.
     - the clock buffer's bench at fast prints vce_max_v; vce_sine.
   * - R5
     - With a 2.0 V cascode base the input VCE is 0.23 to 0.26 V at the top of the input range.
     - minor
     - The cascode base VCAS sits 0.25 V below AVDD (2.05 V at slow), so the input VCE stays about 0.3 V at the top of the range at slow. This is below the 0.4 V aim, and stage_headroom prints it.
     - stage_headroom at slow and fast prints input_vce_min_v over the range and 10 % over range.
   * - R6
     - The encoder had no reset, so D and OVR stay unknown in Icarus until a word has passed the pipeline.
     - major
     - RST_N resets every register asynchronously and is released through a two-flop synchroniser.
     - encoder_reset (unknown_outputs = 0 after a reset from time zero with every input unknown, then toggling); encoder_tb resets in the middle of a record; the converter benches drive RST_N.
   * - R7
     - A whole-converter run exceeds the default 30-minute limit, and a 128-sample ramp steps 0.52 LSB and can skip a code.
     - major
     - The sine and ramp benches set minutes = 90, their rows come first in the limits file, and the ramp steps 0.4 LSB over 169 samples.
     - CI prints its own time; converter_ramp's bench states its step.
   * - R8
     - The bandwidth budget left out the cascode emitter node and the source against the input bases, so the chain is near 0.8 GHz at slow.
     - major
     - Every pole from VINP to the comparator is budgeted at the slow corner.
     - frontend_ac at every corner prints the bandwidth and the coarse-to-fine delay difference; the model bench fits every pole and prints sndr_db at 97 MHz at every corner.
   * - R9
     - The model had no bandwidths, so its 97 MHz figure would be the static SNDR.
     - major
     - The model takes each block's pole and delay from a transient of the front end at 97 MHz, fitted harmonic by harmonic against its DC transfer (doc/model.md).
     - the model bench's sndr_db at every corner, and the planted ring fault (segments ten times as long), which leaves the DC levels in place and takes the model's SNDR at 97 MHz from 33.4 to 8.8 dB at tt (tests/faults/ring_segment_length.patch).
   * - R10
     - The tap-side base-emitter capacitance carries the input slope into the ladder taps, about 18 mV at 97 MHz through 25 ohm segments.
     - major
     - 2 mA ladder of 12.5 ohm segments, with 0.6 to 2.0 pF of MIM decoupling on every tap, largest at the sink's end.
     - ladder_dynamic at 97 MHz full scale prints tap_error_lsb.
   * - R11
     - With N = 40 the 30-sample offset estimate exceeds 1.0 mV with a chance of about 14 %.
     - major
     - N = 48 separate instances a transistor, loads of 59 um2 for 0.14 mV.
     - gain_offset with 30 fixed-seed samples.
   * - R12
     - A 25 MHz sine of 128 samples has 16 cycles and repeats 8 samples.
     - minor
     - 17 cycles in 128 samples (26.5625 MHz).
     - converter_sine derives the frequency from samples, cycles and fs.
   * - R13
     - With followers after the folders, the comparator preamp's emitters sit two Vbe below the folder collectors, 0.1 to 0.2 V at 2.3 V and -20 C.
     - blocker
     - The folder loads drive the ring directly. The ring has 800 ohm segments against the 1.6k source, and its series resistors equalise the taps to 1.37k.
     - ring_delay prints every tap's source resistance and the delay spread; vce_sine; the comparator bench at slow.
   * - R14
     - The VBL reference (xqr2, 4k, node irl, follower xqf2) is a feedback loop whose only capacitance sits on the follower's low-impedance output. By hand model it has a pole pair at 0.57 to 0.87 GHz with a damping ratio of 0.09 to 0.18, although the plan calls the bias open loop.
     - major
     - Confirmed by simulation: 15 degrees of margin at 698 MHz at tt. A 2 pF MIM capacitor on irl (now returned to AVDD, so that VBL rises with AVDD at power-up) gives the loop its dominant pole. The bias lines stay within 2 mV at the clock edges where the fast transients stopped, so that stop had another cause (R23).
     - bias_loop breaks each reference loop at the reference's base (VBHSENSE, VBLSENSE) and prints the least phase margin, held to 45 degrees at every corner (bias_stability).
   * - R15
     - At 2.7 V and -20 C, a legal point that no locked corner runs, the clock receiver's off-side VCE reaches about 1.50 V with its edge excursion, and at 2.3 V and 85 C the gain-stage input VCE falls to about 0.30 V.
     - major
     - Confirmed: 1.503 V at 2.7 V and -20 C. The receiver's shared collector resistor drops 0.49 V and the receiver pair is Nx=2, which gives 1.461 V at worst over the corners and both temperatures. The input VCE at 2.3 V stays near 0.3 V and is open.
     - vce_clock_temperature, vce_frontend_temperature and input_headroom_temperature run clock_buffer and stage_headroom at every corner's supply at -20 and 85 C.
   * - R16
     - An extracted netlist does not keep selft=0, so the drawn input core brings self-heating back to 3,138 npn, and the operating point did not converge with about 440 self-heated devices.
     - major
     - Self-heating is on in input_core's schematic too, so that schematic and extracted netlist agree; the attempts are recorded in the self-heating note. With every slave latch held for the operating point the self-heated core runs at every corner.
     - every bench of signoff/slif.toml that uses input_core simulates its extracted netlist (layout key), with self-heating on; input_core_dc in signoff/input_core.toml.
   * - R17
     - Beyond about +/-0.44 V all four folders sit in the same state and comparator 15 reads exactly zero, so its offset sets f4, and OVR is wrong on one side of the range (D stays right).
     - minor
     - Add coarse quads on (REFT, LT16) and (LT16, REFT) for +/-400 mV, with their own comparators (CLO, CHI), and set OVR from them.
     - frontend_dc prints the code and OVR at -600, -450, -410, -390, +390, +410, +450 and +600 mV and ovr_errors, at every corner and over the 20 mismatch samples; the encoder smoke bench drives CLO and CHI. The margin over the mismatch set is thin (about 2.5 sigma of threshold error at the 10 mV points), because the ladder's span moves by about 0.9 % sigma (doc/notes/overrange-beyond-full-scale.md).
   * - R18
     - The HV PMOS devices of the bias mirror have no junction areas, so their junction capacitance is zero in simulation.
     - minor
     - Give as, ad, ps and pd, as the comparator does (done as R30).
     - bias_loop and powerup at every corner, as for R30.
   * - R19
     - The IREF pin sits at about 2.02 V at slow, 0.28 V below AVDD, and the benches feed it from an ideal current source.
     - minor
     - State the pin's compliance in the datasheet and test it with a real PMOS source.
     - the datasheet states the pin voltage; no bench with a real source.
   * - R20
     - The comparator's own offset is about 4 mV (single Nx=1 preamp units), 1.1 to 1.6 mV referred to the input with the front end's gain of 3 to 4, against the 0.5 mV the first review assumed.
     - minor
     - Take the DC transition levels at the comparators' tracking masters, and build the preamp from four separate units a side.
     - frontend_dc takes its levels from every master's outputs and prints comparator_shift_sigma_lsb (0.038 to 0.089 LSB over the 20 mismatch samples at tt with four units a side); dnl_mismatch and inl_mismatch count the offsets.
   * - R21
     - The comments said no device heats by more than about 2 K, which holds for Nx=4 only; Nx=1 devices reach about 4.5 K.
     - minor
     - Wording corrected to about 5 K.
     - the cells' comments and the self-heating note.
   * - R22
     - frontend_dc read the ring taps, so the comparators' own offsets (about 4 mV, 0.09 to 0.13 LSB at the input) were outside the DNL and INL rows.
     - major
     - The transition levels come from each comparator's master outputs with the clock held, and the preamp has four separate units a side, which halves its offset (R20).
     - frontend_dc at every corner and over 20 mismatch samples prints dnl_max_lsb and inl_max_lsb at the masters, ring_dnl_max_lsb and ring_inl_max_lsb at the taps, and comparator_shift_sigma_lsb.
   * - R23
     - With CLKP low every slave latch has three DC solutions. Operating points took the metastable one, and in the converter transients every slave then flipped within 0.5 ns and stopped the run.
     - major
     - The converter benches hold each slave in one stable state for the operating point (.ic without uic, freed at t = 0). frontend_dc, whose levels come from the masters, converges its mismatch samples with a 10 Gohm node shunt and starting levels for the slaves and the ladder taps (.nodeset). The stopped-clock bench holds its slaves as the converter benches do.
     - converter_sine and converter_ramp at every corner; frontend_dc over 20 samples and gain_offset over 30.
   * - R24
     - A whole-converter run took 57 to 65 CPU minutes, and self-heating in 3,138 extracted devices would take it past its 90-minute limit.
     - major
     - The CPU time and time points of each whole-converter run are measured and kept in the README. Gear integration, which the fast corner needs, costs about 20 % more than the trapezoidal rule at tt, with identical codes.
     - the README's run-time table; CI's wall time.
   * - R25
     - The converter benches drove the clock at 1.2 V pp differential, twice the datasheet's level.
     - major
     - Every bench drives CLKP and CLKN from 1.45 to 1.75 V, and the whole-converter rows were run again.
     - converter_sine and converter_ramp at every corner.
   * - R26
     - A clock parked at 0 V saturates the receiver's tail and starves VBH, and a clock stopped at its common mode holds DCLK at mid-rail.
     - major
     - The datasheet allows each clock pin between 1.45 and 1.75 V whenever AVDD is up, running or not.
     - clock_stopped holds both pins at each pair of 1.45, 1.6 and 1.75 V in turn, 80 ns a state in one transient, and prints vce_max_v (vce_clock_stopped) and the VBH shift against a running clock (clock_stopped_vbh), at every corner. Open at fast, where the run stops as both pins reach 1.75 V (doc/notes/clock-stopped-sweep.md).
   * - S1
     - At 2.3 V and -20 C a folder with a follower leaves the comparator inputs near 0.68 V, too low for an npn preamp.
     - blocker
     - Already handled: the followers were removed (R13), and the folder loads drive the ring directly, about 0.5 V below AVDD.
     - the comparator bench and vce_sine at slow; stage_headroom at every corner's supply and both temperatures.
   * - S2
     - Beyond full scale comparator 15 reads zero, so OVR follows its offset.
     - major
     - Fixed as R17.
     - frontend_dc's ovr_errors (rows overrange and overrange_mismatch).
   * - S3
     - With IREF late at power-up, the off sinks and followers carry up to AVDD.
     - major
     - The datasheet states the allowed orders of AVDD, DVDD, IREF and REFT. Each bias reference has a diode in its collector, and VCAS comes from a resistor divider, so no bias device carries more than one Vbe or a resistor drop while the lines come up.
     - powerup ramps the supplies and references up and down in every allowed order and takes every npn's VCE at every time point (vce_powerup), at every corner: met, 1.37, 1.44 and 1.43 V at tt, slow and fast once the bench steps by at most 5 ns (doc/notes/powerup-timestep.md).
   * - S4
     - The rows that the specification takes from the extracted front end can pass on its schematic, since wiring between taps moves the crossings.
     - major
     - The input core is drawn, has its own configuration of kind analog, and has its layout key in signoff/slif.toml, so every converter row runs on its extracted netlist.
     - input_core_dc (stage_crossing_error) on the extracted core at every corner, and every row of signoff/slif.toml that uses input_core.
   * - R27
     - A whole-converter run took 61 to 71 CPU minutes, and on a machine with a slower processor all six were stopped at their 90-minute limit, so CI failed there. 3,394 of the converter's 3,553 npn are input-core units and dummies in groups that share every net.
     - blocker
     - Every bench that draws no mismatch simulates the extracted core with its parallel units merged into 131 npn instances (make build, tools/merge_units.py), and the mismatch samples keep signoff's unit-by-unit extraction as the cell input_core_units. The ramp steps 0.5 LSB (135 samples in place of 169), and the power-up and stopped-clock states are held only until the bias lines settle.
     - the tables of every run's time points and CPU in a whole CI run before and after, in doc/notes/ci-history.md; converter_sine and converter_ramp at tt compared code for code on both netlists.
   * - R28
     - ENOB at tt is 5.66, below slow (5.79) and fast (5.88), and below the first cut's 6.08, while the static DNL and INL at tt are the smallest of the three corners.
     - major
     - Not fixed. On converter_sine's input at tt the model gives 37.33 dB against the transistors' 35.82 dB, and 37 of the 128 codes differ, each by one code, none at a coarse boundary, so no late comparator, coarse slip or kept bubble shows; no fault was found in the circuit (doc/notes/enob-typical-model-codes.md). The ring's tap delay spread (34 ps at tt) is one cause: with its series resistors fitted to the taps' delays, the whole CI run of commit c007c18 gave ENOB 5.84 at tt, 5.91 at slow and 5.97 at fast, but that ring is not landed, because powerup at fast and frontend_dc at slow do not yet run on it (doc/notes/ring-delay-series-fit.md).
     - model/converter_sine.py against converter_sine's codes at tt, slow and fast (30 to 37 of 128 codes differ, each by one code).
   * - R29
     - The fast corner stops at the VBH reference's collector diode in the stopped-clock bench, 44 ps after both clock pins reach 1.75 V, and in the folder try's converter_sine.
     - major
     - The reading was wrong (R39). The stop was numerical: the step doubled from 4 to 34 ps through the instant when all 21 masters regenerate at once, and Newton then failed from a point off the trajectory, so the device named was only the first whose current check failed. With trtol = 1 and a step pacer through every move of the clock pins, clock_stopped runs to its end at fast (doc/notes/transient-step-study.md). No floating node was found at the VBH reference.
     - clock_stopped at every corner; the earlier stops rerun under the new options (doc/notes/earlier-stops-rerun.md).
   * - R30
     - The bias cell's HV PMOS carried no junction areas in the netlist.
     - minor
     - as, ad, ps and pd from four 5 um fingers with the kit's 0.34 um outer and 0.38 um inner diffusions. These are the values that the kit's model computes when as is zero, so the operating point does not move.
     - bias_loop and powerup at every corner.
   * - R31
     - The README's DNL and INL and spectrum plots are the first cut's schematic runs.
     - minor
     - Redrawn by tools/plot_results.py (make plots) from the run folders of the CI run of commit 84bd62d: DNL and INL at tt from frontend_dc on the extracted core with the model's levels beside them, and converter_sine's spectrum at each corner.
     - the datasheet's curves and the README's two plots.
   * - R32
     - clock_stopped reaches 1.498 V of VCE at slow, 2 mV under the limit, and the device was not named.
     - major
     - The clock driver xclock.xqd1, as the pins become equal: the receiver output that was high falls to its balanced level while the off driver's collector is still at AVDD. Resolved in time step the peak is 1.502 V in clock_stopped and about 1.47 V in the running converter at slow (R39). A receiver with cascodes, a 0.23 V load drop and a 0.25 V swing takes the driver down by about 0.3 V and passed every VCE row of a whole CI run, but its devices moved the fixed-seed mismatch draws, on which one sample set OVR wrong beyond full scale (R33), so it is not landed (doc/notes/clock-driver-margin.md). A 0.25 V swing under a 1.67k shared drop, which keeps every draw, gave 1.414, 1.462 and 1.430 V in clock_stopped and at least 37 mV of margin in every VCE row of the whole CI run of commit fe264c9, but frontend_dc's operating point then failed at slow, at fast or in sample 8 with each set of starting levels tried. Fixed with that receiver once frontend_dc also starts the clock buffer at its held levels: its three corners and 20 samples then converged with the figures of before, and the slave latches need no starting state (doc/notes/clock-receiver-swing.md, doc/notes/frontend-dc-operating-point.md). One of 100 samples drawn with another seed still lost its operating point (doc/notes/mismatch-long.md).
     - clock_stopped, clock_buffer, comparator, converter_sine and converter_ramp at every corner.
   * - R33
     - Over another seed set of 40 frontend_dc samples, 3 exceed 0.6 LSB of INL and 4 set OVR wrong at -410 or +410 mV.
     - major
     - The folders are sized against their own mismatch: eight units a side in the pairs, tails of four units over one 2 um wide resistor, and 4 um wide loads and degeneration, with every current where it was (doc/notes/front-end-mismatch-contributors.md). The span's parts are units: the VBH reference is four units at a quarter of a sink's density, the drawn ladder sink 20 units of 100 uA, each over its own resistor, and the overrange quads have 24 units a transistor (doc/notes/overrange-beyond-full-scale.md). On the new draws CI's 20 samples give 0.561 LSB of peak INL at worst (mean 0.379, sigma 0.071), 0.413 LSB of DNL and no OVR error, and the span spreads by 0.51 % against about 1 %. The redraw's new set put CHI at +410.13 mV in sample 18, so the VBH reference units' resistors are 0.17 % shorter, which centres the thresholds over the three corners' sets: CI's 20 samples then lie within -405.8 to -397.1 mV and +396.0 to +409.4 mV, so sample 18 passes +410 mV by only 0.6 mV. Open: the span moves by +3.0 % at -20 C and -3.7 % at 85 C at tt (the ladder segments' contacts and the reference's density ratio), so OVR is wrong beyond full scale at tt at both ends of the temperature range, which no row covers, and the corners hide it because process and temperature cancel there (doc/notes/span-temperature.md).
     - inl_mismatch, dnl_mismatch and overrange_mismatch over CI's 20 samples; make mismatch_long over 100 samples with seed 1009 (doc/notes/mismatch-long.md); frontend_dc at tt at -20 and 85 C, by hand (doc/notes/edge-transitions-temperature.md).
   * - R34
     - The reset test could not fail: its inputs were known from 40 ns, and counting began only after RST_N rose, so an encoder without any reset flushed its pipeline with known values first and passed.
     - major
     - Every input is unknown until 0.2 ns before the falling edge that takes the first valid word, D and OVR are read from the first edge after RST_N falls and 0.5 ns after every fall, every word before the first valid one must read 0 with OVR low, and RST_N is pulsed once more between two edges. The planted fault tests/faults/encoder_output_reset.patch drops the output register's reset, and the test reports 11 wrong bits on it against 0 on the encoder. The former test passed on the same fault.
     - encoder_reset; the fault on the output register's reset.
   * - R35
     - model_agreement compared the model's transition levels with the levels of the very DC sweep from which the model was fitted, so an error in that deck moved both sides alike.
     - major
     - The model bench runs frontend_dc's own deck at tt on the merged core of its cells, beside the block simulations, and takes transition_error_lsb against its masters; no fit reads that table. With the clock buffer's held levels among the deck's starting levels its operating point converges on the merged core, in about 60 s, and the model lies within 0.059 LSB of it (0.0614 LSB of its own DC sweep) (doc/notes/model-agreement-frontend-dc.md).
     - model_agreement at tt.
   * - R36
     - The folder sweep cannot show an effect of gain, because the model has no mismatch and no noise and the sweep holds nothing fixed.
     - major
     - Closed. The model draws the offsets of the 16 gain stages, the 16 folder pairs, the 21 comparators and the ladder's segments with fixed seeds from sigmas that the mismatch benches measure at tt (gain_offset, folder_offset, comparator_offset, ladder_offset), and puts frontend_noise's estimate at the comparator inputs as seeded noise. `make model_sweep` runs four draws at each of 49 points of gain and linear range, with the range cut where their product passes the folder outputs' 217 mV of headroom and the folder pole moving inversely with the gain. The gain now shows: at 27 mV of range SNDR rises from 27.3 to 31.3 dB as the gain goes from 0.46 to 2.6 V/V, and above the design's gain the pole and the headroom take it down to 28.6 dB at twice the gain. Along the design's output limit the design point gives 33.99 dB and a gain of 1.31 V/V with 151 mV of range 34.41 dB (doc/model.md).
     - make model_sweep, recorded in doc/model.md; sndr_mismatch at slow.
   * - R37
     - Two adjacent wrong comparators at 14 and 15, or at 15 and 0, cost up to 16 codes, because f4 is one corrected bit.
     - minor
     - Closed. A vote for f4 alone cannot bound a pair near codes 16, 32 and 48, because a pair at one end of the bits makes two codes 4 apart give the same inputs. The encoder now finds the quarter of the 32-place ring that holds the edge from two majorities of five corrected bits (1 to 5 and 9 to 13), counts the fine code in a 16-place window starting at that quarter, and takes f4 as the code's bit 4, so the coarse bit and the clamps follow the half that the code reads. Over every code with every single wrong fine comparator and every adjacent pair, 15 and 0 among them, the largest errors are 1 and 3 codes; the routed flow closes with 0.936 ns of setup and 0.134 ns of hold slack and 2.38 mW (doc/notes/encoder-f4-vote.md).
     - encoder_single_error and encoder_pair_error (encoder_tb), and the planted fault encoder_f4_single_bit, which gives a pair error of 16 codes.
   * - R38
     - sndr_model at slow is 32.02 dB against 32 dB, a margin of 0.02 dB, from a model without mismatch or noise, and the fitted ring is not landed.
     - major
     - The fitted ring is landed with the folder sizes of R33 (doc/notes/ring-delay-series-fit.md), and sndr_model is 34.20, 33.18 and 35.73 dB at tt, slow and fast. Closed by the model's SNDR over 20 seeded draws of mismatch and noise at slow, the worst corner: sndr_mismatch_db is 32.58 dB against the 32 dB design target (R36). Over the 200 draws of `make model_mismatch` the worst is 33.58, 32.35 and 34.99 dB at tt, slow and fast.
     - sndr_model at every corner; sndr_mismatch at slow; make model_mismatch, recorded in doc/model.md.
   * - R39
     - The transient figures were not converged in time step. The clock driver's VCE peak lasts about 10 ps, 40 ps into every clock edge, and the benches stepped through it in 7 to 10 ps; a fixed 5 ps step read it 21 mV low. clock_stopped at fast stopped because the step doubled through the instant when all 21 masters regenerate at once.
     - blocker
     - Each transient bench was run against tighter step control (doc/notes/transient-step-study.md). The converter benches, clock_stopped, comparator and clock_buffer hold a step pacer that keeps the step near a picosecond through every clock edge or move, the converter benches step by up to 100 ps elsewhere, and clock_stopped runs with trtol = 1. A tighter setting moves no figure by more than 0.4 mV, clock_stopped runs to its end at fast, and powerup's 5 ns step was shown converged to 0.6 mV, so it keeps its options.
     - clock_stopped, powerup, converter_sine, converter_ramp, comparator and clock_buffer at every corner, with the note of the study.
   * - R40
     - CI left 4.5 of its 120 minutes on a machine of this class two times slower than the landing's, and any cost of the step study would take it past its limit.
     - blocker
     - Not met. Each slave latch is held by one .ic node in place of two, which takes about a quarter off each converter operating point, and the converter benches step by up to 100 ps between edges, but the pacer still adds about 24 % of time points to each converter run. The CI run of commit 7a28289 on the slower machine took 6,839 s and 626.0 CPU minutes, against 611 for 8c0a6b5 on another machine of this class. Since then the model runs in Verilator with the same codes, which takes its model runs from about 530 to 31 s of CPU a corner and shortens the ring fault's run at the end of CI (doc/notes/model-verilator.md). The CI run of commit fe264c9 on the slower machine took 6,051 s and 521.5 CPU minutes with that and with frontend_dc started from the ladder taps alone (94.4 CPU minutes for its 23 runs against 174.6), but the taps alone lost frontend_dc's operating point at slow with the receiver of that commit. With the clock buffer's held levels added to the taps' and no slave state, frontend_dc's 23 runs all converged, in 107.5 CPU minutes of ngspice by hand, and the bench keeps those starting levels (doc/notes/frontend-dc-operating-point.md). The CI run of commit aea8c20, which holds them, took 4,252 s and 408.3 CPU minutes on a machine that ran the same converter decks 1.27 times faster than the one of the run of fe264c9. Still not met: 71 minutes there and about 90 on the slower machine, not 60. The CI wall time and CPU minutes are recorded in the README, run by run.
     - CI's wall time and CPU minutes in the README.
   * - R41
     - With the folder pairs doubled for INL, the coarse lead reaches 427 ps at slow, past the encoder's 8 LSB of coarse margin at a full-scale 97 MHz input.
     - major
     - A 14 um by 14 um MIM capacitor on each output of the two coarse one-fold stages and of the window stage, about 0.29 pF on their 1.6k loads, brings the coarse delay to the fine path's, which the fitted ring also lengthened: coarse_delay_diff_ps is 22.8, 11.9 and 50.3 ps at tt, slow and fast against 421, 455 and 396 ps without them (doc/notes/frontend-bandwidth.md). The model's 97 MHz SNDR at slow is 33.18 dB.
     - coarse_delay_match at every corner (frontend_ac); sndr_model at every corner.
   * - R42
     - With the clock parked with both pins at 1.45 V at 2.7 V and -20 C the receiver's xqr2 reaches 1.5315 V, and clock_stopped runs each corner at its own temperature only, so no row sees it.
     - major
     - The cascoded receiver of doc/notes/clock-driver-margin.md: cascodes with their bases 0.11 V below AVDD, 60k bleeds on their emitters and 0.82k loads. The same point now gives 1.12 V on xqr2. clock_stopped has two more rows, vce_clock_stopped_temperature and clock_stopped_vbh_temperature, which run every corner's supply at -20 and 85 C. The highest VCE there is 1.441 V at fast and 85 C, in the overrange comparators' preamp tails, 59 mV under the limit, and 1.339 V in the clock buffer itself (xqd3).
     - clock_stopped at every corner and at both temperature ends; clock_buffer and comparator at every corner; the planted fault on the cascode bases' resistor (vce_clock).
   * - R43
     - One of the 100 samples of make mismatch_long lost its operating point at -600 mV, after the NaN message from VBIC's temperature limiting function with which every frontend_dc run begins.
     - major
     - The NaN message comes from the zero starting state, in which every self-heated npn carries no current: it still appears with the 258 shorted dummies given selft=0, so the dummies are kept as drawn. The operating point was lost at -600 mV, where every stage is driven hard to one side. frontend_dc now sweeps from a balanced input down to -0.6 V and records the pass up to +0.6 V, so the operating point is found at 0 V. A sample that failed at -600 mV then converged, and a sample that had converged gave every figure again to its last digit (doc/notes/frontend-dc-operating-point.md). With the cascoded receiver, converter_sine, clock_stopped and frontend_ac lost their operating points at fast in the same way, and converged once they also started the clock buffer at its held levels.
     - frontend_dc over CI's 20 samples and the 100 of make mismatch_long; converter_sine, clock_stopped and frontend_ac at fast.
   * - R44
     - CI took 75.5 of its 120 minutes on a machine whose converter runs take 26 to 28 CPU minutes, and the redraw adds devices to every bench.
     - major
     - The folder, coarse and comparator cells are simulated with their parallel units merged in every bench that draws no mismatch, as the input core is, and unit by unit under other names in frontend_dc (tools/unit_cells.py), which takes each converter run to 11.5 to 12.2 CPU minutes on a machine on which the converter_sine deck of commit 8085171 takes 13.9. The whole `.ci/run` of commit 3e02a31 took 2,274 s and 212.0 CPU minutes there with nothing else running, which is about 73 minutes and 409 CPU minutes scaled to the machine of the budget, within its 80 minutes and 440 CPU minutes. The wall time and each run's CPU minutes are recorded in the README, Run time.
     - CI's wall time and CPU minutes, with each run's, in the README's Run time for the last run and in doc/notes/ci-history.md for the earlier ones.
   * - R45
     - The README is 43.7 kB, most of it the history of eleven CI runs and the levers tried, so a first reader finds a log after the block diagram and the results.
     - minor
     - Closed. The README holds what SLIF is, its block diagram, the results, the layouts, how to build, run and test it, and one table of each bench's CPU minutes at each corner in the last CI run with CI's wall time and CPU minutes. The histories of earlier CI runs and of the levers tried are in doc/notes/ci-history.md.
     - the README's size and contents.
   * - R46
     - SLIF's linearity had no margin at the hot corner. Without mismatch the peak INL was 0.20, 0.33 and 0.48 LSB at tt, slow and fast, and CI's fixed-seed set run at fast gave 14 of 19 samples over 0.6 LSB (worst 0.980 LSB) and 7 over 0.5 LSB of DNL, while sample 8 lost its operating point. The cause is the two edge transitions, which lie where a folder's slope meets its neighbour's limit, so they move with the fold's linear range and with VT: 0.17 LSB inside at -20 C, 0.09 outside at 27 C and 0.52 outside at 85 C at tt.
     - major
     - Partly fixed. The folder tails' emitter resistors are rsil, so each tail falls 15 % from 27 to 85 C and holds the folder pair's linear range, and the folder degeneration is 339 ohm, which centres the edges between -20 and 85 C. Without mismatch the peak INL is 0.157, 0.359 and 0.375 LSB at tt, slow and fast, and at tt 0.360 LSB at -20 C and 0.400 LSB at 85 C against 0.354 and 0.528 before. The 0.30 LSB design target at every corner is not met: the rest of the drift is the gain stage's, and a bias law that holds its gain takes the cascodes under 0.256 V at 2.3 V and 85 C, as three recorded attempts show (doc/notes/edge-transitions-temperature.md). The mismatch sets at slow and fast are rows of signoff/long/slif_long.toml: at slow all 20 samples of CI's set meet the specification's limits (INL 0.501 LSB, DNL 0.418 LSB at worst), and at fast 8 of 20 exceed 0.6 LSB of INL (worst 0.699 LSB) and 2 exceed 0.5 LSB of DNL (worst 0.603 LSB), which stand in signoff/pending (doc/notes/inl-mismatch-fast.md). On the keep-alive cells (commit 41e4954) every sample converges at both corners: at slow 3 of 20 exceed 0.6 LSB of INL (worst 0.638 LSB) and none 0.5 LSB of DNL, and at fast 3 exceed 0.6 LSB of INL (worst 0.746 LSB) and 1 exceeds 0.5 LSB of DNL (0.522 LSB), with the systematic INL at 0.363 and 0.385 LSB. Not closed, for both corners.
     - inl_corners (frontend_dc at every corner); make mismatch_slow and make mismatch_fast, judged by signoff/long/slif_long.toml (doc/notes/inl-mismatch-fast.md).
   * - R48
     - The README was 49 kB, with SLIF8's section in it.
     - minor
     - Closed. The README holds what SLIF is, its diagram, the results, the layouts, how to build, run and test it, the make targets and one run-time table in under 20,000 characters. SLIF8 has doc/slif8.md, and the cells, testbenches and planted faults are in the datasheet.
     - the README's size.
   * - R55
     - The operating point depended on the mismatch draw: sample 8 of CI's set at fast lost it, with ngspice naming the VBH reference's diode (xbias.xqr1d), and one held-out draw of gain_offset at tt did too.
     - major
     - Open again at slow. At the zero start every junction of the VBH reference is off and cr1 was held by gmin alone, so the bias cell has 100k across the VBH reference's collector diode (xrr1d), which gives cr1 a DC path and moves no reference current. The failures that remained came from ngspice's limit of 50 Newton iterations at each step of gmin stepping (itl2): with the clock held at fast, true gmin stepping gave up, and with itl2 = 500 it completes with the same solution, so clock_stopped sets it. In a DC sweep itl2 is each point's limit as well and made frontend_dc three to four times slower, so the sweeps keep the default (doc/notes/operating-point-draws.md). On commit aaf31d6 every operating point converged: CI's 20 samples at slow and at fast, and gain_offset's 100 draws with seed 1009 (0.758 mV); CI's set at tt and every clock_stopped deck converge in the CI run that the README records. Closed. On commit d3c6d78, whose VCE fix (R65) moved every draw, sample 20 of CI's set at slow lost its operating point again, with ngspice naming xbias.xqr1d, and a copy of its deck with the bias cell's levels as a starting guess (which lets the converter decks' operating point at tt converge on those cells) failed the same way (doc/notes/inl-mismatch-fast.md). Open: in the CI run of commit 78a3e09, with the keep-alive resistors (R66), frontend_dc's sample 15 and gain_offset's sample 9 at tt and the ring fault's model DC deck lost their operating points, and copies of each converged with the gain stages' collector nodes started a Vbe under VCAS, which those decks now do (doc/notes/vce-hard-overloads.md). On commit 41e4954 CI's 20 samples at slow and at fast all converge, sample 20 at slow among them (make mismatch_slow and make mismatch_fast, doc/notes/inl-mismatch-fast.md). In the whole CI run of commit d2338d9 every operating point converged, those three among them. make mismatch_long's 100 draws with seed 1009, one of which (sample 77) lost its operating point on an earlier front end, then converged in all 100 frontend_dc and 100 gain_offset runs on these cells (commit ec270c3, doc/notes/mismatch-long.md). Closed.
     - clock_stopped at every corner and both ends of the temperature range; frontend_dc over CI's set at tt, and at slow and fast in make mismatch_slow and make mismatch_fast; gain_offset on 100 draws with seed 1009.
   * - R65
     - SLIF broke the specification's VCE limit at fast under inputs that a receiver applies and the datasheet allows, and no CI transient drove them. converter_sine's deck at fast with only its input changed reached 1.504 V on the folder tails with a full-scale sine at 98.44 MHz, and 1.616 V on the top overrange quad and 1.586 V on G15 with 1.5 and 2 times full scale.
     - blocker
     - Fixed by the third recorded attempt (commit d3c6d78). Below its crossing a quad's collector node has both of its units off and floats up toward VCAS, 0.804 of AVDD - REFT above REFT. A fast edge then takes the off tap unit's emitter a Vbe under LT15 or LT16 before that node is discharged, and the discharge starves the stage's load, so the stage output and the folder emitters above it rise by up to 0.14 V (doc/notes/vce-beyond-full-scale.md). An NMOS pair limits VCAS above about 2.4 V of AVDD (2.34 to 2.37 V at 2.7 V, within 2 mV of the divider at 2.3 V), comparing AVDD less a 1.0 V shift, made by 9.75k over an NMOS mirror sink, with REFT; the folder tails are Nx=4 units, whose emitters sit 38 to 45 mV higher at the same current; and 15 uA rhigh bleeders keep the overrange quads' cascodes on. In hand runs of converter_overload on these cells every npn stays at 1.462 V at most at every corner and both temperature ends. Attempt 1 (folder tail cascodes) broke other decks' operating points, and attempt 2 (the same limiter with an npn shift sink on VBH) took powerup to 1.598 V at slow on that sink, which is off during power-up, and lost bias_loop's operating point at tt; neither was landed.
     - vce_nyquist, vce_overrange_nyquist and vce_overrange at every corner, their _temperature rows (tt at both ends, slow at 85 C and fast at -20 C, the corners' own ends being the corner rows' points), and overrange_sine (converter_overload); vce_powerup (powerup) and bias_stability (bias_loop), which the second attempt broke; input_headroom (stage_headroom) at 2.3 V.
   * - R66
     - SLIF still broke the specification's VCE limit at fast under inputs that the datasheet allows: a 1.2 V pp sine at 98.44 MHz from its negative peak reached 1.511 V on the folders' pair-3 tails, 1.6 V pp 1.540 V and a stop with 'timestep too small' at xbias.xqr1d, and a 1.6 V pp square wave with 100 ps edges 1.579 V, where converter_overload, which enters twice full scale from a full-scale peak over one cycle, kept 1.462 V.
     - blocker
     - Fixed where it arises. Beyond a stage's crossing both units on a quad collector node are off, the node floats up toward VCAS, and at the next crossing its discharge starves the load, so the stage outputs and the folder emitters above them rise. Each gain stage now has a 108k rhigh keep-alive from each collector node to VSS (about 14 uA at 2.7 V), drawn in the stage cell with DRC and LVS passing, and the overrange quads' bleeders are 30 uA in place of 15, because with the keep-alive alone the overrange comparators' preamp tails read 1.511 V after a step. Two benches start from twice full scale held at DC: converter_square (a rising step with a 100 ps edge and a square wave at 26.5625 MHz) and converter_step (a falling step, then twice and 1.5 times full scale near Nyquist from their negative peaks). In hand runs at fast before the fix the steps read 1.580 and 1.578 V on the folder tails, and with it 1.466 V at most; bleeders in the four inner coarse quads moved nothing and were not kept. The keep-alive made some operating points fail (xbias.xqr1d), so the decks start the collector nodes a Vbe under VCAS, and converter_square, converter_step and converter_ramp hold the 10 Gohm node shunt, which stopped converter_sine at fast and lost converter_overload's operating point at fast and -20 C, so those two leave it out. With the keep-alive LT10 to LT12 moved more under a 97 MHz input (0.151 LSB at fast against the project's 0.15), so LT9 to LT13 have 1.0 pF of decoupling each in place of 0.3 and 0.4. Four inputs not tuned on (a 50 MHz square wave with 50 ps edges from +0.8 V, twice full scale near Nyquist from the operating point's negative peak, a step from -0.8 to +0.6 V) stayed at 1.472 V at most (doc/notes/vce-hard-overloads.md). In the whole CI run of commit 78a3e09 every new row held, 1.466 V at most on the low overrange comparator's preamp tail at 2.7 V and 85 C, and three operating points of mismatch draws and a fault's copy were lost; the starting levels that cure them in copies are in the decks since, and the whole CI run of commit d2338d9 converged at every operating point with the same figures. The keep-alive resistors, not the larger bleeders, move the middle taps (copies of ladder_dynamic at fast: 0.1408 LSB with them, 0.1255 without). Under halved trtol converter_sine, converter_ramp and converter_overload at fast keep every VCE within 0.43 mV and every code. Closed.
     - vce_step_rise, vce_square, vce_step_fall, vce_double_nyquist and vce_middle_nyquist at every corner with their _temperature rows, and overrange_square and overrange_step (converter_square, converter_step); the rows of R65, which the same cells keep; ladder_tap_error (ladder_dynamic).
   * - R67
     - The README's and the datasheet's results tables gave the figures of commit 442aef0's cells, while the landed cells give others in CI (ENOB 6.001, 5.700 and 5.772 against 6.01, 5.75 and 5.84; power 49.29 mW against 48.3; converter_sine's VCE at fast 1.418 against 1.47 V; DNL and INL over the mismatch set 0.456 and 0.491 against 0.42 and 0.48 LSB), so a user read the figures of a circuit that is not in the tree.
     - major
     - Fixed. Every figure of both tables, and of doc/slif8.md's CI table, is from the whole `.ci/run` of commit 21cc244 on a clean clone, which the tables name, read from its values.csv and its run folders' logs; the curves were drawn again from the same run (`make plots`), and the datasheet's figures that quote the table (the highest VCE, the mismatch set, the total power, the gain offset, the span and the OVR thresholds, the noise table) were brought to it.
     - the tables against values.csv of the run they name.
   * - R68
     - CI had no room: the run of commit a8264c2 took 6,127 s of its 7,200 s and 634.8 CPU minutes on the 2.0 GHz machine, SLIF8's share 109 CPU minutes against 60, and the slow and fast corners' own temperatures ran twice in every row at -20 and 85 C.
     - major
     - Partly fixed. The temperature rows run tt at both ends and slow at 85 C and fast at -20 C in rows of their own, so no point runs twice (9 runs to 7 in converter_overload, clock_stopped, clock_buffer and stage_headroom); stage8_headroom's 1 Gohm node shunt takes its tt sweep from 28 fallbacks to gmin stepping to 3 (29.6 to 16.1 CPU minutes, figures within 0.42 mV); input_core's and SLIF8's configurations start while the input core is extracted. A coarser unread pass in frontend_dc lost a mismatch sample's run and was not kept (doc/notes/frontend-dc-sweep.md). The whole `.ci/run` of commit 21cc244 took 5,508 s and 581.1 CPU minutes, SLIF8's share 83.8 plus 17.4 for a converter8_fast run, still over 75 minutes, 450 CPU minutes and 60; the remaining levers with their estimated savings are in doc/notes/ci-history.md.
     - the whole `.ci/run` timed on a clean clone, with the ratio taken from the session before (doc/notes/ci-history.md, CI with no point run twice).
   * - R69
     - A record of one constant code met every ENOB row. slif.sndr returned infinity when the bins other than the signal's held no power, so a record of zeros or of code 40 throughout gave an SNDR and an ENOB of infinity, and a converter deck whose d_cosim encoder loads nothing runs on with a warning and leaves D at 0.
     - major
     - Fixed. sndr raises an error where the signal bin or every other bin holds no power (less than 1e-12 of the record length squared, a sine of a millionth of a code), and sine_sndr, which every SNDR and ENOB figure of the converter benches, SLIF8's joined records and the model now takes, also refuses a record whose lowest or highest code lies more than an eighth of the codes from those of the input's amplitude. The model's worst mismatch draw is taken only after every draw is checked, so a dead draw fails first or last.
     - tests/test_spectrum.py (one code throughout, zeros, no signal power, no noise, codes far from the input, 6 and 8 bits), tests/test_model_measure.py (the worst of several records with a dead or narrow one first and last), tests/test_post_converter.py (converter_sine's and SLIF8's short post scripts on records of one code, which stop with an error).
   * - R70
     - The VCE rows under hard overloads were met because of a simulator aid. The four inner coarse quads had no keep-alive, so a collector node whose two units are both off floated, and the 10 Gohm node shunt of converter_square, converter_step and converter_ramp set its level. With the shunt at 1e13 the falling step at fast read 1.531 V on xcoarse.xqlo.xqa2_1 and the rising step 1.528 V on xcoarse.xqhi.xqb2_1.
     - blocker
     - Fixed. coarse_quad has a 108k rhigh keep-alive from each collector node to VSS, as the gain stages have. With the shunt at 1e13 the same steps at fast read 1.464 V, on the overrange comparators' preamp tails, and the coarse thresholds and the coarse lead do not move (doc/notes/coarse-quad-keep-alive.md). Every collector node that two units share under a cascode is listed there with its path. Every SLIF deck that holds a node shunt still needs it for its operating point, and each was run at fast with the shunt a thousand times weaker: no VCE moved by more than 1 mV, no DC figure by more than 0.01 LSB or 0.1 mV, and no code changed; each deck's comment names its run.
     - vce_step_rise, vce_step_fall and their _temperature rows (converter_square, converter_step); the shunt runs of doc/notes/coarse-quad-keep-alive.md.
   * - R71
     - No row ran the datasheet's common-mode ends or a step from twice full scale to an intermediate level. With the common mode 50 mV down the hard overloads at fast put the folder tails 16 to 22 mV under the limit.
     - major
     - Rows added. converter_square and converter_step take the common mode's offset (cm_offset), the first edge's level (step_level) and the run's end (stop_time) as parameters. The _common_mode rows run both decks at fast and at fast and -20 C with the common mode 50 mV down and 5 mV up, and vce_cross_rise and vce_cross_fall, with their _temperature rows, step from -0.8 V or +0.8 V held at DC to +0.6 V or -0.6 V at every corner and both temperature ends, each from its own operating point. All are met at 1.5 V. With the common mode 50 mV down the folder tails kept about 21 mV of margin at 2.7 V and 85 C, under the project's 30 mV target. Three attempts are recorded (doc/notes/folder-tail-margin.md): 600 ohm and 400 ohm resistors between the folder pairs' common node and their tails, and the tail units at Nx=8 with a 4.4 % longer rsil. The last two gave 1.461 and 1.459 V at most in copies of the CI run's folders, but Nx=8 lost converter_square's operating point at slow and 85 C in CI and the resistors had lost other operating points before, so none is kept and the rows stay met with 21 mV of margin, which the datasheet states. converter_square, converter_step and converter_recovery start the coarse quads' collector nodes a Vbe under VCAS, without which converter_square's operating point at slow and 85 C failed on the Intel Xeon machine.
     - vce_step_rise_common_mode, vce_square_common_mode, vce_step_fall_common_mode, vce_double_nyquist_common_mode, vce_middle_nyquist_common_mode, overrange_square_common_mode, overrange_step_common_mode; vce_cross_rise, vce_cross_fall and their _temperature rows.
   * - R72
     - No function row ran where the ladder's process and temperature laws add: slow silicon at 2.3 V and 85 C, and fast silicon at 2.7 V and -20 C. On commit 7ce914a the LSB there was 5.0 % short and 5.6 % long, D or OVR was wrong at 2 of frontend_dc's 8 points beyond full scale, and the 0.78 V pp test sine clipped at 2.3 V and 85 C (ENOB 5.145 bits).
     - major
     - Rows added: frontend_dc's DNL, INL, overrange and LSB (1 % of 12.5 mV, a design target) at tt at -20 and 85 C, slow at 85 C and fast at -20 C, the LSB at every corner, converter_sine's ENOB and VCE at slow and 85 C and at fast and -20 C, the cascodes' least VCE at slow and 85 C printed, and make mismatch_slow_hot for CI's 20 samples there, where 6 samples exceed 0.5 LSB of DNL and 13 exceed 0.6 LSB of INL (worst 1.091 LSB). The LSB and overrange rows at those points miss and stand in signoff/pending, with the input core's redraw of the span named as their cure. make cascode_floor puts the gain stage's 5 % gain floor at a cascode VCE of 27 mV at slow and 85 C, under the 0.229 V that the keep-alive leaves (doc/notes/operating-range.md).
     - dnl_temperature, inl_temperature, overrange_temperature, lsb_temperature and their _slow and _fast rows; lsb; enob_temperature_slow, enob_temperature_fast, vce_sine_temperature_slow, vce_sine_temperature_fast; cascode_headroom_temperature_slow; make mismatch_slow_hot and make cascode_floor (signoff/long/slif_long.toml).
   * - R74
     - No word after a step from a DC overload was judged: the hard-overload decks step at 1 ns, during the reset.
     - minor
     - converter_recovery holds -0.8 V at DC past the first valid word and steps with a 100 ps edge to the middle of code 47, 0.9 ns before a sampling edge, and counts the sampling edges until D equals the word of the same input ten cycles later. Its measurement is tested on a record of known answer.
     - overload_recovery (printed at every corner), overload_recovery_words and vce_recovery (converter_recovery); tests/test_post_converter.py.
   * - R60
     - The full scale moves with temperature at tt: -3.7 % at 85 C and +3.0 % at -20 C, so OVR is wrong beyond full scale at tt at both ends, and no row ran tt at -20 or 85 C. Most of it is the ladder segments' contacts, 28 % of each 12.5 ohm at -950 ppm/K with no process corner, and the rest the VT ln 4 that the VBH reference units give up at a quarter of the sinks' current density; where process and temperature add (R72) the LSB lay between -4.98 and +5.57 % of 12.5 mV. SLIF8's 60 by 0.69 um segments carry the same share in their contacts.
     - major
     - Fixed for SLIF in the redrawn input core, with DRC and LVS passing. Each segment is four parallel rppd strips 28 um wide and 5.1 um long, 112 um in all, so the contacts carry 5 % of it, and the 20 ladder sinks are Nx=2 units over 3.70k at twice the reference units' density, so the reference gives up VT ln 2 against them. Each law was separated on the span deck first (doc/notes/span-temperature.md). In the whole CI run of commit d8fa2b7 (frontend_dc, extracted core, no mismatch) the LSB lies between -0.734 % (slow, 2.3 V, 85 C) and +0.797 % (fast, 2.7 V, -20 C) at every corner and both temperature ends, against -4.981 to +5.571 % before, D and OVR are right beyond full scale at each, and over CI's 20 samples at tt the peak DNL is 0.468 and the peak INL 0.492 LSB with D and OVR right in every sample. The first length of 5.115 um gave -0.466 to +1.058 % (signoff sim), so the segments were shortened by 0.3 %. SLIF8's segments are not redrawn, and stay open with its own core.
     - lsb, lsb_temperature, lsb_temperature_slow and lsb_temperature_fast, overrange_temperature and its _slow and _fast rows, dnl_temperature and inl_temperature with theirs (frontend_dc).
   * - R75
     - SLIF's mismatch set at fast lost margin on the keep-alive cells. A held-out seed of 20 frontend_dc samples at fast put 4 over 0.5 LSB of DNL (worst 0.564) and 8 over 0.6 LSB of INL (worst 0.931), against 0 and 8 (worst 0.777) with the same seed on commit 89490f8; CI's fixed set at fast gave 1 and 3 over.
     - minor
     - Cause found: the draws. The 32 keep-alive resistors are instances that draw mismatch, so every device after them in the netlist drew anew, and the set at fast became another sample of the same spread. CI's fixed set at fast was run on the schematic core of the landed cells in four copies that each change one thing and keep every other device's draw: the keep-alive resistors' own mismatch taken out (their area about 11,000 times larger, the same resistance), their current taken out as well (1,000 times longer), and LT9 to LT13's decoupling back at 0.3 pF. Against the landed copy the first moves a sample's peak INL by at most 0.054 LSB either way and its peak DNL by at most 0.015 LSB, the second differs from the first by at most 0.010 LSB, and the decoupling moves nothing at DC, to the printed digit. The same resistors with the kit's mm_ok = 0, which shifts the draws of every later device, moved sample 1's peak DNL from 0.331 to 0.409 LSB and its LSB by 0.29 %, and over four samples the peak INL by up to 0.23 LSB (doc/notes/mismatch-fast-draws.md). Four of the copies' samples lost their operating point or stopped in the sweep, ngspice naming xbias.xqr1d in each. No resistor is sized against it, because no resistor causes it; the redraw's strips are new instances and draw the set anew in the same way.
     - make mismatch_fast (the four copies of doc/notes/mismatch-fast-draws.md).

SLIF8
-----

The plan of SLIF8, the 8-bit member, was reviewed before its first cut (S1 to S11), and the landed first cut once more (R47 and R49 to R54). The table keeps each finding with its fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A combiner that sums two folded signals cannot fold by two, so a four-by-two cascade loses half of its crossings.
     - blocker
     - Three pairs at both levels, as in the thesis: 36 stages, 12 three-times folders (folder3) on stages 300 mV apart and four three-times combiners (combiner3) with polarity (+, -, +). combiner8_dc gives 9 crossings 100.0 mV apart at tt, slow and fast on ideal stages, and frontend8_dc finds all 255 transitions on the whole front end at tt.
     - combiner8_crossings at every corner; dnl8 and inl8 (frontend8_dc) at every corner.
   * - S2
     - Transitions 1 to 3 and 253 to 255 interpolate toward crossings that no stage makes.
     - major
     - G0, G1, G34 and G35 lie beyond full scale on the 36-tap ladder of input_core8. frontend8_dc prints the DNL of codes 1 and 254, 0.039 LSB each at tt.
     - frontend8_dc's dnl_code1_lsb and dnl_code254_lsb at every corner.
   * - S3
     - CI cannot hold SLIF8's rows beside SLIF's.
     - blocker
     - CI runs the 32-sample sine, the bias loops, power-up and the stopped clock at tt, the DC sweep, the one-combiner bench and the ring, AC and ladder benches at every corner, and encoder8's benches; the long sine, the ramp, the mismatch set and the other corners' points run in make slif8_long. SLIF8's sign-off runs on two cores beside SLIF's; in the CI run of commit 9599154 its runs took 25.3 CPU minutes (about 49 on the budget's machine, against 60), its longest 7.9, and the whole run 2,406 s (about 77 minutes there, against 85).
     - CI's wall time and CPU minutes by run in the README; the record of make slif8_long.
   * - S4
     - The coarse path leads the fine path by the fine path's load.
     - major
     - Closed. Each of coarse8's quads drives a folder stage and a combiner stage built as the fine levels, about 17 uA each on VBH, in place of the 22 um MIM capacitors, which left 166.3 ps at slow. frontend8_ac gives 23.4, 48.2 and 4.0 ps between the paths at tt, slow and fast against 100 ps, in the CI run of commit 512ef41 (doc/notes/coarse8-delay-structure.md).
     - coarse8_delay_match at every corner (frontend8_ac).
   * - S5
     - 60 pF of ladder decoupling leaves about 4.5 mV of dynamic tap error, not 0.8 mV.
     - major
     - Closed. The ladder runs 3 mA from REFT through 35 segments of 4.16 ohm (60 by 0.69 um), and 430 pF of MIM in squares of at most 75 um a side sits where the tap-side units inject their charge, most of it on the middle taps. ladder8_dynamic gives 0.753, 0.761 and 0.739 mV at tt, slow and fast (CI of commit 512ef41) against 0.8 mV. The MIM takes about 0.3 mm2 against about 1.1 mm2 for a rough floorplan of input_core8 (doc/notes/ladder8-tap-error.md).
     - ladder8_tap_error at every corner (ladder8_dynamic).
   * - S6
     - The matching budget left out the folders and combiners.
     - major
     - Budgeted. Each block's sigma is measured on a bench of its own (gain8_offset, ladder8_offset, fold8_offset for the folders and combiners, comparator8_offset), and the budget's Monte Carlo carries them through a kernel taken from the transistor front end (doc/slif8-budget.md). The stage gain stays near 3.4 (doc/slif8-stage-gain.md), so the combiners have eight units a side and the folders' outputs are averaged through 2.2k.
     - make slif8_budget; fold8_offset in make slif8_mismatch; the mismatch set's dnl8_mismatch and inl8_mismatch.
   * - S7
     - The overrange clamp has one LSB of room with CLO and CHI at +/-400 mV.
     - major
     - Coarse thresholds at codes 16 and 240 as well, and a count k from -1 to 4 in encoder8, D clamped and OVR set outside 0 to 3. frontend8_dc reads D and OVR right at +/-390, +/-410, +/-450, +/-600 and +/-800 mV at tt, and encoder8_tb drives codes to twice full scale.
     - overrange8 at every corner; encoder8_bench.
   * - S8
     - The clock receiver breaks 1.5 V with the clock parked at its lowest levels at 2.7 V and -20 C.
     - major
     - clock_buffer8 is two of SLIF's cascoded clock buffers, each driving 20 comparators. clock8_stopped gives 1.248 V at tt and 1.337 V at fast and -20 C, the point of the finding.
     - vce8_clock_stopped at tt in CI; vce8_clock_stopped_temperature at every corner's supply and both temperature ends in make slif8_long.
   * - S9
     - A vote for f5 over the raw comparator outputs lets one wrong comparator flip f5; over the corrected bits a pair costs up to 6 codes.
     - minor
     - encoder8 reads the fine code in the window of the 64-place ring that holds the edge, as SLIF's encoder does (R37), so f5 follows the code it reads. encoder8_tb drives every single wrong fine comparator and every adjacent pair at every code: 1 and 3 codes at most.
     - encoder8_single_error and encoder8_pair_error; the planted fault encoder8_bubble_term.
   * - S10
     - The four-segment sine neither fits its time limit nor can be checked by its join rule.
     - major
     - Open. make slif8_records runs the 128-sample sine in four segments of 32 and the ramp in eight of 66, each four samples longer than its stride and read after eight cycles of warm-up, and make slif8_join runs the sine whole at tt. In the record of commit 994ab51 the overlaps held 0, 1 and 2 differing codes of 16 in the sine and 1, 1 and 3 of 28 in the ramp at tt, slow and fast, each a later segment's first sample one code off, and the joined ENOB at tt (7.303) lay 0.024 bit above the whole record's (7.279), one code at one sample apart, against 0.02. The warm-up must be set from a measured settling time (doc/notes/slif8-segments.md).
     - sine8_overlap and ramp8_overlap in make slif8_records; tools/join_check.py in make slif8_join.
   * - S11
     - The power table left the coarse quads' and the encoder's share short.
     - minor
     - converter8_short draws 103.9 mW at tt from AVDD, DVDD, REFT and IREF, without the routed encoder8. encoder8 has 91 flip-flops against SLIF's encoder's 51 (Yosys synthesis of both), so SLIF's routed encoder's 2.38 mW scales to about 4.25 mW, and the sum is about 108.2 mW against 110 mW. The 75 mW stretch is not met (doc/slif8-budget.md, Power).
     - power8 at tt.
   * - R47
     - The misses of signoff/long/slif8_long.toml stood only in the README and notes.
     - minor
     - Fixed. The long configuration's misses stand in signoff/pending with their figures and the commit of their record: the segments' overlaps, the join check, power-up at 85 C, and the mismatch set's DNL and INL.
     - CI's print of signoff/pending.
   * - R49
     - SLIF8's DNL over mismatch failed in 16 of 20 samples, set by the comparators' offsets (2.35 mV at the ring behind a gain of 4.6 to 5.0).
     - blocker
     - Open for the INL, met by the third attempt in a copy. The matching budget (doc/slif8-budget.md) measures each block's sigma on its own bench, and its seeded Monte Carlo (make slif8_budget) predicted the first cut's 20 samples within their spread: 16 over 0.5 LSB of DNL against 16, and 6 over 1.0 LSB of INL against 5. The 32 fine comparators are comparator8 (eight preamp units a side, 1.575 mV). The first attempt, on a 133 ohm ring that cost 29 % of the gain, gave 1 sample over 0.5 LSB of DNL (0.5017) and 3 over 1.0 LSB of INL (worst 1.177), against a prediction of 1 and 0; the Monte Carlo carries the front end's errors about 17 % low. The second sizing (160 ohm ring, combiners of 250 ohm with 250 uA tails, 1.23 times the gain into the comparators) meets the DNL in every sample (0.429 LSB at worst) and misses the INL in 3 of 20 (1.119 LSB at worst), as its Monte Carlo gave it with the front end's sigmas 17 % higher (1 over, 0 to 3). The third attempt, the folders' and combiners' pairs at 12 units a side, meets both rows in every sample of its own draws (0.420 LSB of DNL and 0.872 LSB of INL at worst, against a prediction of 0.449 and 0.880) in a copy of the tree, and is not landed, because its fine path leads the coarse channel by up to 144 ps against 100 ps. dnl8_mismatch is met; inl8_mismatch stands in signoff/pending until the attempt lands with coarse8's stages slowed to match.
     - make slif8_budget beside the mismatch set's dnl8_mismatch (frontend8_dc_units on 20 samples at tt, make slif8_mismatch).
   * - R50
     - SLIF8's input pairs at 2.3 V had less headroom than SLIF's, and no row measured it.
     - major
     - Fixed, with a price at 2.7 V. stage8_headroom prints the least input VCE over the range and 10 % beyond it and the cascodes' VCE. With VCAS at 0.9 x AVDD the inputs kept 0.324 V at slow and 0.278 V at 2.3 V and 85 C. bias8 now takes VCAS from a 0.70k over 2.87k divider from AVDD to REFT, and the inputs keep 0.590, 0.438 and 0.738 V at tt, slow and fast and 0.402 V at 2.3 V and 85 C, the cascodes 0.277, 0.285 and 0.262 V (CI of commit 512ef41). At 2.7 V VCAS rises by about 0.11 V, and converter8_short at fast reads 1.523 V on G35's input transistor (doc/notes/slif8-vcas-reft.md).
     - input8_headroom at every corner and input8_headroom_hot at slow and 85 C (stage8_headroom), in CI; cascode8_headroom printed.
   * - R51
     - SLIF8's coarse lead at slow was 166 ps, and one RC pole on a coarse quad cannot close it.
     - major
     - Fixed. Each coarse quad drives a folder stage and a combiner stage built as the fine levels (spice/coarse8_stages.spice), in place of the MIM capacitors, so the coarse delay follows the fine path's over the corners. frontend8_ac gives 23.4, 48.2 and 4.0 ps at tt, slow and fast (CI of commit 512ef41) against 100 ps (doc/notes/coarse8-delay-structure.md).
     - coarse8_delay_match at every corner (frontend8_ac).
   * - R52
     - SLIF8's highest VCE at fast in the long records was under the 30 mV margin, and no bench named the device; the folders' base-collector bias was checked only on SLIF's bias cell.
     - minor
     - Partly fixed. Every SLIF8 transient bench echoes the npn at its highest VCE, and stage8_headroom on bias8 prints the folders' largest forward base-collector bias, 0.439 V at fast (2.7 V and 85 C). Open: converter8_short at fast reads 1.523 V on xcore.xqb2_35 with the REFT-referred VCAS of R50.
     - the echo in converter8_short, converter8_fast, the long segments, powerup8, clock8_stopped and ladder8_dynamic; folder8_vbc (stage8_headroom).
   * - R53
     - SLIF8's ladder mismatch was assumed, not measured.
     - minor
     - Fixed. ladder8_offset draws the ladder's segments and prints every stage crossing's error from the endpoint line: 0.22 % a segment with the sink's share taken out, 0.095 mV at the worst crossing (G11 and G24), which the kit's model scales with the segment's size, so the segments were not resized for matching (doc/notes/ladder8-matching.md).
     - ladder8_crossing_sigma (ladder8_offset, 20 samples) in make slif8_mismatch.
   * - R54
     - SLIF8's dynamic linearity is set by its front end's bandwidth, and the 97 MHz row cannot be met with it.
     - major
     - Budgeted, not fixed. converter8_fast, a 32-sample sine of 15 cycles (93.75 MHz) in make slif8_fast, gave 1.42 bits and -19.84 dBc of third harmonic on the first cut and 3.87 bits and -28.76 dBc on the sized front end (commit 92eb325), whose bandwidth is 0.212, 0.187 and 0.242 GHz at tt, slow and fast. The speed budget puts the plan's 42 dB at 97 MHz at a front end of at least 0.64 GHz, which needs a buffer between the pins and the 36 stages (doc/slif8-budget.md, Speed budget).
     - enob8_fast and hd3_fast (converter8_fast) in make slif8_fast; frontend8_bandwidth at every corner.
