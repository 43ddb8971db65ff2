# SLIF8's long records in segments

The 128-sample sine and the ramp over all codes run as segments side by side (make slif8_records), each from its own operating point and reset, with the input advanced so that segment k reads the record from sample k x stride on. Each segment reads four samples more than its stride, and those four must read the same codes as the next segment's first four.

## Operating point at a balanced input

The first segments started on their own part of the sine. Segment 3 (record sample 96) starts at a balanced input, and its operating point failed by dynamic gmin, true gmin and source stepping, and then by the transient operating point, which named bias8's xqr1d. Segment 1 also starts at a balanced input and converged only by true gmin stepping.

Fix: every segment starts at the negative peak, as the 32-sample sine does, and its input blends into its own part of the sine over the first two cycles of reset. The ramp's segments start at the ramp's bottom in the same way. The four sine segments then converged alike.

## Settling after the clock starts

With codes read from sample index 8, as in the 32-sample sine, 4 of the 16 overlapping samples of the sine at tt read one code apart (196 against 197, 247 against 248, 58 against 59, 8 against 7). Each wrong code came from the later segment, 9 or 10 cycles after its start. A run of segment 1's deck started 24 samples earlier read segment 0's codes on the shared samples, and segment 1's codes from the twelfth cycle after segment 1's start on, so the converter settles within about 11 cycles of its clock's start, to within a code.

Fix: every SLIF8 long record, the whole 128-sample sine included, reads its codes from sample index 16, after eight more cycles of warm-up. The 32-sample sine of CI still reads from index 8, from its reset, so its first two or three codes can be one code off a settled converter's.

## First record with the warm-up

The first run of make slif8_records and make slif8_join (commit 994ab51) read from index 16. At tt the sine's 16 overlapping samples read the same codes, and at slow one and at fast two of them read one code apart. The ramp's 28 overlapping samples held one such pair at tt, one at slow and three at fast. Each of these differing codes is the later segment's first sample, 16 cycles after its start. The joined sine at tt gave 7.303 bits and the same 128 samples run whole gave 7.279 bits, 0.024 bit apart against the 0.02 bit allowed. The two records differ at one sample, record sample 69, which reads 11 in segment 2 (21 cycles after its start) and 10 in the whole run (85 cycles after its start). Segment 2 run again with trtol = 0.5 read the same 36 codes, so the segment's code is converged in time step, and the difference is the state the converter reaches after 21 cycles against 85.

The warm-up of eight cycles is therefore too short to hold every code at slow and fast, and at tt it leaves records that differ by one code in 128. No run has yet measured how long the converter takes to settle to within a code at every corner. The cause was not isolated. A slow thermal or bias transient after the clock starts from the operating point, which is taken with the clock static, would act in this way. The next step is a run of one segment with a warm-up of 64 cycles at each corner, read sample by sample against a segment started later, to set the warm-up.

## Settling measured after the first record

Segment 0's deck at slow and at fast, run on to read 100 samples (record samples 0 to 99, 16 to 115 cycles after its start), read the same codes as the record's segment 0 on its 36 samples. Against the record's segments 1 and 2, which start 32 and 64 samples later, it differs at these samples, each by one code. The runs were scratch copies of the record's decks on commit 994ab51, run after the record.

| corner | segment | cycles after the segment's start | segment's code | code of the longer run |
| --- | --- | --- | --- | --- |
| slow | 1 | 22 | 16 | 15 |
| slow | 2 | 16 | 220 | 221 |
| slow | 2 | 28 | 6 | 5 |
| fast | 2 | 16 | 225 | 226 |
| fast | 2 | 21 | 11 | 10 |
| fast | 2 | 25 | 233 | 234 |

Every later sample of the two segments, up to 51 cycles after their start, reads the longer run's code. Near the top of the range the younger segment reads one code low and near the bottom one code high, as a converter whose gain is still a fraction of an LSB short at full scale would. A warm-up of at least 32 cycles is indicated at slow and fast. It has not been set or run.
