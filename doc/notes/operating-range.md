# SLIF over its operating range

SLIF's three corners pair slow silicon with 2.3 V and -20 C and fast silicon with 2.7 V and 85 C, where the ladder's process and temperature laws cancel to within 1 % (doc/notes/span-temperature.md). The specification's range also holds slow silicon at 2.3 V and 85 C and fast silicon at 2.7 V and -20 C, where the two laws add. This note records the rows that run there, the overload recovery and the gain stages' cascode floor.

## Overload recovery

converter_recovery holds -0.8 V, twice full scale, at DC from the operating point past the first valid word, and then steps with a 100 ps edge to the middle of code 47 (+193.75 mV). The edge ends 0.9 ns before the sampling edge at 37.5 ns. The post script counts the sampling edges after the step, from the first one, until D equals the word of the eleventh edge and keeps it, so 1 would mean that the first edge after the step already reads the settled code. Its test (tests/test_post_converter.py) writes a record whose first two words after the step are wrong and reads 3.

`signoff sim signoff/slif.toml converter_square converter_step converter_recovery --samples 0` on commit eeb6465 (extracted core):

| corner | words before the step | words after the step | recovery_edges | highest VCE |
| --- | --- | --- | --- | --- |
| tt | 0 with OVR high, twice | 32, then 47 | 2 | 1.2343 V, xcmplo.xqp1_1 |
| slow | 0 with OVR high, twice | 31, then 47 | 2 | 1.3202 V, xcmp9.xqp1_1 |
| fast | 0 with OVR high, twice | 34, then 47 | 2 | 1.4446 V, xfc.xqt3_1 |

The first edge after the step, 0.9 ns after the input has settled, reads a code between the two inputs, and from the next one, 5.9 ns after the step, every word is the settled code. The deck holds converter_square's 10 Gohm node shunt; with it at 1e13 a copy of the run folder at fast read 1.44455 V on the same device, 0.001 mV from the figure with 1e10, and the same words (ngspice -b). With trtol halved (0.25) the same copy at fast read 1.44479 V, 0.22 mV from the deck's figure, and the same words. The same deck on the Nx=8 folder tails of commit 9c508e0 gave the same words at every corner but the first word at fast (35), in that commit's CI run.

## The cascode floor

At 2.3 V and 85 C the keep-alive's current in the loads leaves the gain stages' cascodes 0.229 V of VCE at the end of the range, where one cascode carries the whole tail (stage_headroom at slow and 85 C, the printed row cascode_headroom_temperature_slow). Earlier notes took 0.256 V as the cascodes' floor from one attempt's figure. cascode_floor states it by a run: it holds the front end of stage_headroom at DC with the input core's cascode bases on a source of their own, sweeps that source from 0.1 V under VCAS to 0.8 V over it, so that the cascodes' VCE falls while the input pairs' rises, and reads stage 8's gain at its crossing from three inputs 2 mV apart. The folders keep VCAS.

`make cascode_floor` (`signoff sim signoff/long/slif_long.toml cascode_floor` at slow and 85 C, commit eeb6465, extracted core):

| figure | value |
| --- | --- |
| stage 8's crossing | +23.40 mV |
| cascode VCE at the crossing with the bases on VCAS | 0.3954 V |
| gain at the crossing with the cascodes at 0.4 V | 2.4607 |
| cascode VCE at which the gain is 1 % down | 0.0682 V |
| cascode VCE at which the gain is 5 % down (cascode_floor_v) | 0.0275 V |

The gain is flat to 0.02 % down to 0.20 V, because a saturated npn cascode still passes its emitter current less the base current that saturation adds. The 0.229 V that the cascodes keep clears the 5 % floor by 0.20 V. The floor is a DC figure at the crossing, where each cascode carries half the tail; how fast a cascode driven that far into saturation recovers was not measured.

## Rows at the other ends of the range

frontend_dc's DNL, INL, overrange and LSB rows run at tt at -20 and 85 C, at slow and 85 C and at fast and -20 C, as _temperature rows, and converter_sine's ENOB and VCE at slow and 85 C and at fast and -20 C. `signoff sim` of commit eeb6465 at those points (extracted core, no mismatch):

| point | LSB | against 12.5 mV | peak DNL | peak INL | D or OVR wrong beyond full scale | ENOB | highest VCE | power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 2.5 V, -20 C | 12.7743 mV | +2.194 % | 0.2178 LSB | 0.3625 LSB | 2: OVR low at -410 and +410 mV | | | |
| tt, 2.5 V, 85 C | 12.1582 mV | -2.734 % | 0.2614 LSB | 0.4096 LSB | 2: OVR high and D at 0 and 63 at -390 and +390 mV | | | |
| slow, 2.3 V, 85 C | 11.8774 mV | -4.981 % | 0.2949 LSB | 0.4493 LSB | 2: as at tt and 85 C | 5.145 bits | 1.144 V | 40.40 mW |
| fast, 2.7 V, -20 C | 13.1964 mV | +5.571 % | 0.1997 LSB | 0.3201 LSB | 2: OVR low at -410 and +410 mV | 5.737 bits | 1.347 V | 64.01 mW |

The whole `.ci/run` of commit 8667e14 on a clean clone (doc/notes/ci-history.md, CI on the operating range's rows) gave every figure of this table again, to the digits it prints, and converter_recovery's codes and VCE below. The DNL, INL, ENOB and VCE rows are met at every point. The LSB rows miss the project's 1 % target and the overrange rows the specification's 0 at all four points, and they stand in signoff/pending; the span's laws (doc/notes/span-temperature.md) are their cause, and the redrawn ladder their cure. At 2.3 V and 85 C the 0.78 V pp test sine exceeds the 0.760 V pp full scale and clips at codes 0 and 63, and the ENOB row keeps 0.145 bit. The LSB row at the corners is met: -0.164, -0.510 and +0.062 % at tt, slow and fast, from the LSB that frontend_dc printed in the CI run of commit c80c041 (12.4795, 12.4362 and 12.5077 mV), whose cells are the landed ones.

These are the cells before the span's redraw. On the redrawn core (four parallel ladder strips a segment and Nx=2 sinks, doc/notes/span-temperature.md) the whole CI run of commit d8fa2b7 gives at the same four points an LSB of +0.227, -0.321, -0.734 and +0.797 %, peak DNL and INL of at most 0.235 and 0.385 LSB, D and OVR right at all eight points beyond full scale, and converter_sine 5.937 bits at slow and 85 C (1.144 V, 40.38 mW) and 5.960 bits at fast and -20 C (1.348 V, 64.09 mW), so every row of this section is met there.

CI's 20 fixed-seed samples at slow and 85 C (the command of `make mismatch_slow_hot` with MISMATCH_CORNER_JOBS=8 on commit eeb6465, extracted core): 20 samples gave their figures. The peak DNL is 0.463 LSB on average with a sigma of 0.078 LSB, 0.638 LSB at worst (sample 5), and 6 samples exceed 0.5 LSB; the peak INL is 0.676 LSB on average with a sigma of 0.150 LSB, 1.091 LSB at worst (sample 20), and 13 samples exceed 0.6 LSB; D or OVR is wrong beyond full scale in 20 samples, as without mismatch. The three rows of signoff/long/slif_long.toml miss and stand in signoff/pending.
