# f4 from the quarter of the ring

The encoder reads the 16 corrected fine bits as a ring of 32 places, the corrected bits followed by their complements, and the fine code is the place of the ring's falling edge. f4, the top bit of the fine code, picks the coarse bit (C40 when it is high, C24 when it is low) and enters both clamps of D outside the window W.

f4 was corrected bit 15 alone, and the fine code was the count of ones of the corrected bits with f4 low, or 32 minus that count with f4 high. Two adjacent wrong comparators at 14 and 15, or at 15 and 0, pass the three-bit majority and turn bit 15 even with the edge far from it. The code is then read in the wrong half of the ring: code 8 with comparators 15 and 0 flipped reads 24, and code 55 with 14 and 15 flipped reads 39. A wrong pair anywhere else cost at most 3 codes, and a single wrong comparator at most 1.

Cause: the count of ones is the same for fine codes c and 32 - c, and f4 alone chooses between them. A wider vote for f4 does not help near 16, 32 and 48, because a pair at one end of the bits then makes two codes 4 apart give the same inputs. Code 46 with comparators 0 and 1 flipped and code 50 with 14 and 15 flipped both give comparators 2 to 13 high and the same coarse bits, so only a reading of 47 to 49 keeps both within 3 codes, while the count gives 44 or 52. A scratch script that models the encoder's logic found nine such patterns over every code with every adjacent pair, for which neither value of f4 keeps the error within 3 codes.

Fix: the fine code is counted in a window of 16 places of the ring that holds the edge well inside it. Two votes, each a majority of five corrected bits, say whether the edge lies in places 4 to 19 (bits 1 to 5) and in places 12 to 27 (bits 9 to 13). Together they give the quarter of the ring, and the window starts at place 8 x quarter.

| quarter | vote of bits 1 to 5 | vote of bits 9 to 13 | window | fine codes |
| --- | --- | --- | --- | --- |
| 0 | high | low | bits 0 to 15 | 4 to 11 |
| 1 | high | high | bits 8 to 15, then complements of bits 0 to 7 | 12 to 19 |
| 2 | low | high | complements of bits 0 to 15 | 20 to 27 |
| 3 | low | low | complements of bits 8 to 15, then bits 0 to 7 | 28 to 31 and 0 to 3 |

The edge then lies 4 to 12 places into the window, and the fine code is the window's start plus its ones, each byte of corrected bits counted as ones or as zeros. A pair of wrong comparators can turn a vote only when the edge lies within two places of the vote's middle bit, and there either quarter gives a window that holds the edge. f4 is bit 4 of the fine code, so the coarse bit and the clamps follow the half that the code reads, also when a bubble moves the code across 16 or 32. For an ideal pattern, and for every pattern that the three-bit majority cleans up, the fine code is the same as before, so the ports, the latency, the reset and the clamps are unchanged.

## Checking it

encoder_tb drives the encoder directly after its model records, with every code from 0 to 63 (the ideal fine pattern and the coarse bits of the code's centre), then with each of the 16 fine comparators flipped at every code, then with each adjacent pair flipped at every code, 15 and 0 among them. Words wrong with the ideal comparators count as failures, and the bench prints largest_single_error and largest_pair_error, the largest difference between D and the code, which the rows encoder_single_error (at most 1) and encoder_pair_error (at most 3) judge. The planted fault tests/faults/encoder_f4_single_bit.patch takes f4 from bit 15 and the fine code from the count of the corrected bits again.

| run | words_checked | failures | largest_single_error | largest_pair_error |
| --- | --- | --- | --- | --- |
| `signoff sim signoff/slif.toml encoder_tb` | 4,951 | 0 | 1 | 3 |
| the same on a scratch copy with encoder_f4_single_bit.patch | 4,951 | 0 | 1 | 16 |

Of the 4,951 words checked, 64 are the sweep's words with ideal comparators and 4,887 come from the model records, as before. The pair error of 3 comes from a pair with one right comparator between it and the edge, which the three-bit majority joins to the edge, as in the earlier encoder.

## Routed flow

`signoff sim signoff/slif.toml encoder_flow` gave these figures, before on the encoder with f4 from bit 15 and after on this one.

| figure | before | after |
| --- | --- | --- |
| route_violations | 0 | 0 |
| setup_slack_ns, worse of slow and fast | 1.041 | 0.936 |
| hold_slack_ns, worse of slow and fast | 0.123 | 0.134 |
| power_mw, typical | 1.9259 | 2.3835 |
| area_um2 of cells | 4,862.6 | 5,218.2 |
| cells (flip-flops) | 333 (51) | 374 (51) |
| die | 137.25 um by 137.25 um | 141.60 um by 141.60 um |

The worst setup path now runs from the corrected ring's register to D, where it was the recovery of the falling-edge registers before. A form that complemented the window's bits ahead of one count of 16 took 5,200.1 um2 of cells but gave 0.65 ns of setup slack and 3.1422 mW, so the two counts of eight were kept.
