# Ring benches loaded by the comparator cells

ring_delay, folder_knee, stage_headroom and frontend_ac used to load each ring tap with an npn pair of the preamp's size on an ideal 100 uA tail, with rppd collector loads, in place of the comparator. frontend_ac loaded the C24, C40 and W outputs the same way and left CLO and CHI open. At 388 MHz that stand-in presents about 25 fF a tap, against about 37 fF for the comparator's own preamp with its master input pair (doc/notes/ring-delay-series-fit.md), so the benches read the ring's delays about a third short.

## Fix

Each bench now instantiates the 16 fine comparators on the taps exactly as spice/slif.spice wires them (xcmp0 on t31 and t15, xcmpJ on t(J-1) and t(J+15)), and frontend_ac also the five coarse ones. The clock pins are held low at 1.45 and 1.75 V through 50 ohm into the clock buffer, so that every master latch tracks, as frontend_dc holds them. VBH comes from the bias cell, fed from the bandgap-over-rppd IREF of the converter benches, and DVDD is 1.2 V.

Two starting states were needed or found useless:
- frontend_ac at fast failed its second operating point (the coarse path at -100 mV) by every fallback until the ladder taps got their nominal levels as a .nodeset, as frontend_dc has. The fast figures of the fine path did not move, because its operating point is the same.
- The slave latches' nodesets do not hold in these benches, because the first Newton solve fails and gmin stepping follows the symmetric branch. This does not reach the ring, since a slave's input pair carries no tail current with CLKP low. In a try at tt with the slaves latched by extra nodesets, ring_delay's spread was 47.5486 ps against 47.5483 ps with them metastable. ring_delay has none, because each of its 33 ac analyses solves the operating point again and the nodesets roughly doubled its run time. The other three keep them.

## Results

`signoff sim signoff/slif.toml ring_delay folder_knee stage_headroom frontend_ac --corner tt,slow,fast` on the stand-in benches and on the new ones, the new ring_delay again without the slave nodesets. Every run ended without an ngspice error.

| figure | tt before / after | slow before / after | fast before / after |
| --- | --- | --- | --- |
| ring_delay delay_spread_ps | 34.0 / 47.5 | 42.9 / 59.3 | 26.6 / 37.3 |
| ring_delay fine signal 0 delay | 133.3 / 174.6 ps | 163.9 / 204.8 ps | 105.9 / 143.2 ps |
| ring_delay tap 0 source resistance | 1,367.5 / 1,369.5 ohm | 1,486.8 / 1,490.4 ohm | 1,249.4 / 1,250.3 ohm |
| folder_knee linearity_error_pct | 5.743 / 5.750 | 9.476 / 9.483 | 3.961 / 3.964 |
| folder_knee knee_mv | 62.96 / 62.96 | 60.42 / 60.41 | 66.04 / 66.04 |
| stage_headroom input_vce_min_v | 0.514 / 0.514 | 0.343 / 0.343 | 0.683 / 0.683 |
| stage_headroom vce_max_v | 1.107 / 1.107 | 0.890 / 0.890 | 1.376 / 1.376 |
| frontend_ac bw_ghz | 0.475 / 0.428 | 0.424 / 0.379 | 0.530 / 0.480 |
| frontend_ac coarse_delay_diff_ps | 289.1 / 270.1 | 315.8 / 286.8 | 267.6 / 257.8 |

The DC benches hardly move, because only the preamps' base current is new there. The fine path slows by about a third at the taps, so the ring's delay spread grows and the bandwidth falls, while the coarse path, now loaded by its comparators too, slows almost as much, so the coarse lead shrinks by 10 to 29 ps. every stage_headroom figure at -20 and 85 C moved by 0.4 mV at most. No row changed between met and missed.

ring_delay now takes one to four minutes a corner in place of a few seconds, and the other three benches 18 to 68 s in place of 4 to 17 s. The tries recorded for ring_delay_spread, frontend_bandwidth and coarse_delay_match were made with the stand-in load, and their figures are kept as measured there.
