# SLIF8's ring delay spread

ring8_delay drives interp_ring8 from eight stand-ins for the combiner outputs, each a 1.33k rppd load with a current source of 225 uA at rest and a 9 x 97 MHz (873 MHz) folding signal, phased 45 degrees a driver. The 32 fine comparators load the taps as spice/slif8.spice wires them, with the clock held low. The figure is the spread of the 32 fine signals' phase delays at 873 MHz against their static phase, which must stay under 6 ps. With the series resistors of the Elmore fit in tools/gen_interp_ring.py the bench gives the following (schematic, runs ring8_tt3, ring8_slow3 and ring8_fast3).

| corner | p = 0 | p = 1 | p = 2 | p = 3 | p = 4 | p = 5 | p = 6 | p = 7 | spread |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 195.07 | 185.81 | 184.81 | 188.74 | 192.49 | 194.50 | 195.74 | 196.44 | 11.64 ps |
| slow | 200.07 | 189.27 | 187.19 | 191.79 | 196.88 | 200.04 | 202.36 | 203.14 | 15.95 ps |
| fast | 185.67 | 178.19 | 177.97 | 181.18 | 183.83 | 184.95 | 185.29 | 185.72 | 7.75 ps |

Delays are in ps, and p is the tap's position from its driver. The four fine signals at each position agree within 0.01 ps.

## Cause

Taps p and 8 - p should have the same delay, because the ring and its series resistors are symmetric, but they differ by up to 10.9 ps at tt (p = 2 against p = 6), 15.2 ps at slow and 7.5 ps at fast. The folding signal travels round the ring from C0 toward C3, and at 873 MHz the phase lag across a gap is large enough that a tap near the leading driver and its mirror near the lagging one are no longer delayed alike. The split grows with frequency (2.1, 7.3 and 10.7 ps between p = 1 and p = 7 at 100, 388 and 873 MHz at tt) and reverses with the slope of the input, so no fixed series resistor removes it. Series resistors move only the mean of p and 8 - p, and the largest split is the least spread that they can give. With 1.6k loads in place of the combiner's 1.33k the bench gives 11.44 ps at tt, so the stand-in's load is not the cause.

## Attempts

Each attempt ran on ngspice copies of the signoff run folders, with only the interp_ring8 cell changed.

| attempt | series p = 0, 1, 2, 3 (p = 4 none) | segments | spread tt / slow / fast | taken |
| --- | --- | --- | --- | --- |
| Elmore fit | 3.46k, 1.95k, 865, 216 ohm | 400 ohm | 11.64 / 15.95 / 7.75 ps | yes |
| Newton refit on the means at tt | 3.33k, 1.99k, 931, 240 ohm | 400 ohm | 10.99 / 15.21 / 7.83 ps | no |
| 1k more at every position | 4.46k, 2.95k, 1.87k, 1.22k, 1k at p = 4 | 400 ohm | 12.63 ps at tt | no |
| halved segments, Elmore fit | 1.73k, 973, 432, 108 ohm | 200 ohm | 4.26 / 6.58 / 3.37 ps | no |

The refit removes the mismatch of the means but leaves the split, and it makes fast slightly worse, so the Elmore fit stays. Adding resistance at every position isolates the comparators from the ring but widens the split. Halved segments shorten the ring's time constant and come close at slow, but they put 1.6k between neighbouring combiners against their 1.33k loads, which costs folding gain and was not tried on the front end. The row stayed open with the Elmore fit's figures until the ring was refitted for comparator8.

## Operating point

The bench shunts every node with 10 Gohm (`.option rshunt=1e10`). Without it the refit's first step failed every fallback of the operating point and ran for minutes as a transient. With it dynamic gmin stepping converges at every corner. Starting levels for the slave latches and the clock buffer, as frontend8_dc has, gave the same delays but took 28 and 54 s of CPU at slow and fast against 6 and 10 s, so the bench has none. The taps' source resistances, which SLIF's ring_delay prints, are left out, because each of their 64 ac analyses would solve the operating point again.

## Refit for comparator8

SLIF8's fine comparators became comparator8, whose preamp puts 71 fF on a tap at tt against SLIF's comparator's 40 fF (comparator8_input). With the 400 ohm ring and its Elmore series resistors the spread then rose to 23.95, 29.64 and 18.26 ps at tt, slow and fast, because the larger load lengthens the ring's time constant and with it the split between taps p and 8 - p.

Fix: the segments are 3 um wide at the same 1.27 um length, 133 ohm each, and the series resistors are refitted on them with 71 fF a tap. A series resistor only adds its own value times the load to its own tap, and the ring's Elmore delays grow with the load in the same way, so the fitted values depend on the segments and hardly on the load.

| segments | series p = 0, 1, 2, 3 (p = 4 none) | spread tt / slow / fast | taken |
| --- | --- | --- | --- |
| 400 ohm, 1 um wide | 3.34k, 1.88k, 834, 209 ohm | 22.45 / 28.29 / 16.73 ps | no |
| 200 ohm, 2 um wide | 1.67k, 938, 417, 104 ohm | 8.12 / 10.86 / 6.03 ps | no |
| 160 ohm, 2.5 um wide | 1.34k, 751, 334, 83 ohm | 5.59 / 7.66 / 4.54 ps | no |
| 133 ohm, 3 um wide | 1.11k, 626, 278, 70 ohm | 4.48 / 5.64 / 3.73 ps | yes |
| 133 ohm, 3 um wide, series 4 um wide | the same | 5.00 / 6.41 / 3.78 ps | no |
| 100 ohm, 4 um wide | 834, 469, 209, 52 ohm | 3.14 / 3.63 / 2.69 ps | no |

The 133 ohm ring is the highest segment resistance tried that meets 6 ps at every corner, and it keeps more of the combiners' gain than 100 ohm. Wider series resistors add their own capacitance to the taps near the drivers and widen the spread at slow. The series resistors at p = 3 and 5 are 0.27 um long, which a drawn ring will have to check against the kit's rules for rppd.

The 133 ohm segments load the combiners. frontend8_dc at tt with comparator8 gives a gain from the input to the ring of 3.45 on average at the 257 crossings inside full scale and 3.34 at the least, against 4.86 and 4.68 with the 400 ohm ring and 4.03 and 3.89 with 200 ohm segments, so the taken ring costs 29 % of the gain. Its peak DNL and INL without mismatch are 0.084 and 0.156 LSB, with no OVR error.

With comparator8's preamp at eight units a side, whose taps carry 51 fF against eleven units' 71 fF, and the combiners of the matching budget, the 133 ohm ring gives 3.49, 3.96 and 3.04 ps at tt, slow and fast (`signoff sim` on commit 92eb325). A 160 ohm ring (2.5 um segments), prepared for the second attempt on the mismatch set, gives 4.17, 4.75 and 3.61 ps in a scratch copy of the tree.

## The second sizing

With the 160 ohm ring (2.5 um segments, series resistors refitted by tools/gen_interp_ring.py) and the combiners' 250 uA tails, ring8_delay's stand-ins carry one and a half tails at rest, 375 uA, in place of the first cut's 225 uA (1.5 x 150 uA), which the bench had kept after the tails rose. The spread is 4.14, 4.71 and 3.58 ps at tt, slow and fast (CI run of commit 8f7c840), against 4.17, 4.75 and 3.61 ps with the 225 uA stand-ins (`signoff sim` on the same cells), and 3.49, 3.96 and 3.04 ps on the 133 ohm ring.
