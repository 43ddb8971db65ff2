# Folding signal linearity and knee

The folding signal should be linear within 2 % over 37.5 mV on either side of each crossing and reach its limit within 50 mV. At FA's +25 mV crossing (G8) folder_knee gives these figures, on the schematic with the npn stand-in for the comparator load.

| corner | folder_gain (V/V) | linearity_error_pct | knee_mv | stage_gain (V/V) | stage_linear_error_pct |
| --- | --- | --- | --- | --- | --- |
| tt | 3.47 | 5.7 | 62.9 | 2.96 | 0.85 |
| slow | 4.10 | 9.4 | 60.3 | 3.40 | 1.16 |
| fast | 2.94 | 3.9 | 65.9 | 2.54 | 0.64 |

The gain stage alone meets the 2 % window, so the compression comes from the folder. At the window's edge FA has lost 12 % of its small-signal gain at tt, and the error doubles from 85 C to -20 C, which shows that VT, not a resistor ratio, sets the shape.

Cause: two effects add up.

- Each folder pair (folder.spice, pairs 0 to 3) carries 125 uA on 400 ohm a side, so 25 mV sits on each degeneration resistor, about one VT, and the pair's own re at the crossing (about 410 ohm for the pair) equals its degeneration. The pair is a widened tanh. The gain stage puts about 110 mV on it at 37.5 mV of input, where such a pair has lost about a fifth of its gain. With the ring removed from the folder outputs, FA alone gives 5.64 V/V, a linearity error of 9.0 % and a knee of 42.6 mV at tt.
- The ring loads each 1.6k folder output with 3.2k toward either neighbour, so the ring node at a driver is a weighted mean of that folder and the two next to it. This lowers the gain and the linearity error by about 40 %, but the neighbours' slopes carry on past FA's own limit and move the 90 % point from 43 mV to 63 mV.

Open question: the folder alone misses the linear window and the ring moves the knee out, and by hand estimate no degeneration value in the present folder meets both, because more degeneration widens the linear range and moves the knee out with it. A sharp knee needs a gain well above 3 ahead of the element that limits, with that element's linear range set by its degeneration, and ring drivers whose impedance is well below the ring's, which the removed followers gave (R13, folder-followers.md). The split of gain and degeneration between the gain stage and the folder pair, and the ring's driving impedance, are for the designer to choose.
