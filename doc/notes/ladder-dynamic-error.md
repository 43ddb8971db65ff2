# Dynamic ladder tap error at 97 MHz

With a full-scale 97 MHz input the ladder taps should stay within 0.15 LSB of their DC values. ladder_dynamic (input core with its folders and the coarse quads as load, schematic) gives these figures.

| corner | tap_error_lsb | worst tap |
| --- | --- | --- |
| tt | 0.230 | LT7 |
| slow | 0.265 | LT7 |
| fast | 0.200 | LT7 |

At tt the error rises from 0.05 LSB at LT1 to 0.23 LSB at LT6 and LT7 (4.6 mV peak to peak) and falls to 0.13 to 0.15 LSB from LT11 to LT16. A DC sweep of the same netlist over the full input range moves no tap by more than 0.01 LSB, so the error is dynamic. The taps that a quad compares move partly together: the largest error of a tap difference t(15 - k) - t(k) is 0.19 LSB (G2 and G13), and that of G7 and G8 is 0.02 LSB.

Cause: the input slope reaches the taps through the tap-side transistors' base-emitter capacitance, as the review expected, but the error peaks in the middle of the ladder, not at the sink's end. The mid-scale taps are the ones whose pairs switch while the sine's slope is steepest. The decoupling is graded the other way (1.16 pF at LT7 against 2.0 pF at LT16), and the sink's end, where the input turns slowly, needs the least.

Open question: more decoupling on the middle taps, a lower ladder resistance, or both. If the error scales with the inverse of the tap capacitance, which has not been simulated, about 1.8 times the present capacitance on LT4 to LT10 would bring the worst tap to 0.15 LSB at slow. The model should take the error of each tap difference, which is what shifts a crossing, rather than the single worst tap.
