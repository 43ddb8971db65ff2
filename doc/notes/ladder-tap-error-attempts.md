# Dynamic ladder tap error: three attempts

With a full-scale 97 MHz input the ladder taps of the input core before L2 moved by up to 0.28 LSB at tt, 0.32 LSB at slow and 0.24 LSB at fast (ladder_dynamic, extracted core), against the 0.15 LSB design target. Almost all of the error is at twice the input frequency. At tt the second harmonic of LT7 is 2.74 mV, against 0.26 mV at the fundamental and 0.50 mV at the fourth harmonic, and the tap sits 3.5 mV low each time the input crosses zero. A tap-side transistor's base-emitter capacitance sees its pair's emitter node, which follows whichever of the input and the tap is higher, so the taps take a rectified copy of the input. At 194 MHz the landed 1.16 pF on LT7 is 700 ohm, against about 90 ohm of ladder between LT7 and REFT, so it holds the tap very little. Its grading toward the sink end also misses the error, which peaks at LT6 and LT7.

Three attempts were simulated. Moving the landed capacitance to where the error peaks is not enough, while more capacitance there, with or without a lower ladder resistance, meets the target at every corner. L2 has since landed (see Landed below).

The error behaves linearly in the ladder network. The tap currents were taken from the landed run (harmonics 0 to 8 of every tap, 12.5 ohm segments, the landed capacitors, scaled by the res and cap corners), and the network was solved again for other resistances and capacitances. This predicted 0.187 LSB for half the segment resistance and 0.190 LSB for three times every capacitor, where the simulations gave 0.190 and 0.193 LSB at tt. The capacitances of the attempts below were chosen with it, for the least worst-tap error at tt, slow and fast together, and then simulated.

## Attempts

| attempt | change | MIM | ladder |
| --- | --- | --- | --- |
| landed | 0.59 pF at LT1 rising to 2.00 pF at LT16 | 20.75 pF, 13,800 um2 | 12.5 ohm segments, 2 mA, 2 sinks |
| L1 | the same area moved to mid-ladder: 5.6 pF at LT8, 8.5 pF at LT9, 0.3 to 1.4 pF elsewhere | 20.8 pF, 13,900 um2 | as landed |
| L2 | 36.0 pF at LT6, 2.4, 4.0 and 0.4 pF at LT7 to LT9, 3.5, 6.9 and 4.2 pF at LT14 to LT16, 0.3 pF elsewhere | 60.1 pF, 40,100 um2 | as landed |
| L3 | 25.2 pF at LT8, 2.2 pF at LT7 and LT9, 1.6, 3.3, 1.5 and 1.3 pF at LT13 to LT16, 0.3 to 0.4 pF elsewhere | 40.1 pF, 26,700 um2 | 6.25 ohm segments (w=40u), 4 mA, 4 sinks of Nx=10 over 350 ohm |

Every capacitor is a square cap_cmim at 1.5 fF/um2. In the schematic, L2 and L3 change only the ladder section of tools/gen_input_core.py and the input_core.spice that it writes.

## Results

Every figure is from ladder_dynamic, run with ngspice on scratch copies of the run folders that `signoff sim signoff/slif.toml ladder_dynamic --corner tt` and `--corner slow` wrote. They hold the drawn core's extraction with its parallel units merged, and the bias, folder and coarse schematics. The fast deck is the tt deck with the fast corner's model sections, 2.7 V and 85 C. The ladder resistors, the MIM capacitors and the added sinks were edited in the copied extraction, so the new devices carry the old drawing's wiring capacitance. The unchanged copies give the signoff figures (0.2799 and 0.3198 LSB) and 0.239 LSB at fast, as the README lists.

| attempt | tt | slow | fast | worst taps | highest VCE, tt / slow / fast |
| --- | --- | --- | --- | --- | --- |
| landed | 0.280 | 0.320 | 0.239 | LT7 | 1.177 / 0.938 / 1.432 V |
| segments at 6.25 ohm, 4 sinks, landed MIM | 0.190 | | | LT7 | 1.177 V |
| landed MIM times three (62 pF) | 0.193 | | | LT6 | 1.177 V |
| L1 | 0.231 | 0.263 | 0.239 | LT7, LT6, LT16 | 1.177 / 0.938 / 1.432 V |
| L2 | 0.125 | 0.133 | 0.118 | LT7, LT7, LT15 | 1.177 / 0.938 / 1.432 V |
| L3 | 0.122 | 0.137 | 0.126 | LT7, LT6, LT16 | 1.177 / 0.938 / 1.432 V |

The model predicted 0.241, 0.251 and 0.251 LSB for L1, 0.118, 0.125 and 0.124 LSB for L2 and 0.117, 0.124 and 0.124 LSB for L3 (tt, slow, fast), within 0.013 LSB of the simulations. By the model, the landed area gives about 0.25 LSB at its best placement, the landed ladder needs about 50 pF for 0.15 LSB at slow, and the 4 mA ladder about 30 pF.

L2 and L3 meet the target at every corner on the block bench. With L2 and the H3b headroom change of the note on input headroom together, ladder_dynamic gives 0.126, 0.135 and 0.118 LSB and a highest VCE of 1.211, 0.997 and 1.469 V (tt, slow, fast). In L3 the ladder spans 0.3992 V as landed, and REFT sits 4 mV lower at the bench's 2 ohm source, which the quads reject as a common shift of both taps.

## Landed

L2 is in the design, and the rows headed landed above are the design before it. It came together with the H3b headroom change (Gain-stage input headroom: three attempts). The tap decoupling in tools/gen_input_core.py is 36.0 pF on LT6, 2.4, 4.0 and 0.4 pF on LT7 to LT9, 3.5, 6.9 and 4.2 pF on LT14 to LT16 and 0.3 pF on every other tap, 60.1 pF in all. The kit allows at most 5,625 um2 for one MIM device, so LT6's capacitor is five parallel squares of 69.3 um (xdec6_0 to xdec6_4). SLIF8's graded decoupling is unchanged. The ten small capacitors sit in the ladder column, and the six large ones lie over the stage arrays, strapped to their taps on TopMetal1, so the core keeps its 639.5 um by 574.2 um (Input core layout, section Tap decoupling).

The figures are from `signoff sim signoff/slif.toml ladder_dynamic --corner tt,slow` and `--corner fast` on the extracted core of the new drawing (`make build`), with the bias, folder and coarse schematics.

| corner | tap_error_lsb | highest VCE |
| --- | --- | --- |
| tt | 0.127 | 1.192 V (xcoarse.xfw.qtd) |
| slow | 0.135 | 0.999 V (xcoarse.xqbot.qa2) |
| fast | 0.126 | 1.452 V (xfa.qt0) |

The target is met at every corner. At tt and slow the figures agree with the copies' L2 and H3b runs within 0.001 LSB. At fast the drawn core gives 0.126 LSB against the copies' 0.118 LSB, and its highest VCE is 17 mV lower (1.452 V against 1.469 V). The copies' edited netlists kept the old drawing's wiring, while this extraction carries the new capacitors' own, and which difference moves the fast figure was not looked into.

Not run on the landed design: converter_sine, converter_ramp, the model's 97 MHz figure and the mismatch benches. powerup holds its VCE row at every corner (see the note on input headroom), but the settling of LT6 with its 36 pF after power-up was not measured on its own.

## Whole converter

The converter_sine bench was run at tt and fast with L2 and the H3b headroom change together (see the note on input headroom). ENOB is 5.833 and 5.982 bits against 5.838 and 5.972 as landed on the same decks, with 4 and 3 of the 128 codes one code away from the landed run, and the highest VCE is 1.402 and 1.466 V. The 97 MHz figure of the model, which takes the tap error, was not rerun.

## Costs

- L1 costs nothing but a new placement of the capacitors, and misses the target.
- L2 adds 39 pF of MIM (26,300 um2, 7 % of the core's 0.367 mm2 if it cannot sit over other devices), most of it in one 155 um square capacitor on LT6. The core must be redrawn, with DRC, LVS and extraction again. It draws no more current.
- L3 doubles the ladder current, which costs 3.3 mW from REFT at tt (6.6 mW for the ladder, about 51.9 mW for the converter against the README's 48.6 mW) and needs a receiver buffer that sources 4 mA. It adds 19 pF of MIM (12,900 um2), two more sinks on VBH, and ladder segments twice as wide. The core must be redrawn as for L2.
- No attempt moves the highest VCE.

## Not run

Apart from the converter_sine runs above, the whole converter, the model, input_core_dc, frontend_dc and the mismatch benches were not run with any attempt, and no layout was redrawn or extracted. The static tap voltages do not depend on the capacitors. The VBH loop's margin with L3's two more sinks on VBH (bias_loop) and the ladder's settling at power-up with 36 pF on one tap (about 3 ns through its 77 ohm to REFT) were not simulated.

## Conclusion

The target can be met on its block bench with the present architecture, either with 60 pF of tap decoupling placed where the error peaks (L2) or with a 4 mA ladder and 40 pF (L3). L2 is the cheaper of the two for the converter, because its cost is area alone.
