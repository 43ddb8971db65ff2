# SLIF8 encoder

encoder8 turns SLIF8's 32 fine and 8 coarse comparators into D[7:0] and OVR. It is built as SLIF's encoder is, with a wider ring and a coarse count in place of the coarse bit and the window clamps.

| port | direction | function |
| --- | --- | --- |
| clk | in | DCLK |
| rst_n | in | reset, asserted asynchronously, released on the second rising edge of clk |
| fine[31:0] | in | fine comparators 0 to 31 |
| coarse[7:0] | in | coarse comparators at codes 16, 48, 80, 112, 144, 176, 208 and 240 |
| d[7:0] | out | output code, offset binary |
| ovr | out | overrange, high when D is clamped |

## Logic

The comparators are captured on the falling edge of clk. Each fine bit is then the majority of itself and its two neighbours, in a ring where comparator 31 is followed by the complement of comparator 0. The corrected bits and the coarse bits are registered on the next rising edge, and D and OVR on the one after, so a word appears on the second rising edge after its capture. Reset clears D and OVR at once, and its release is synchronised to clk as in SLIF's encoder.

The fine code s (0 to 63) is the place of the falling edge in the ring of 64 places, the corrected bits followed by their complements. It is counted in a window of 32 places, as in SLIF's encoder. Two votes, each a majority of five corrected bits around bit 7 and around bit 23, give the quarter of the ring, and the window starts at place 16 x quarter.

| quarter | vote of bits 5 to 9 | vote of bits 21 to 25 | window | fine codes |
| --- | --- | --- | --- | --- |
| 0 | high | low | bits 0 to 31 | 8 to 23 |
| 1 | high | high | bits 16 to 31, then complements of bits 0 to 15 | 24 to 39 |
| 2 | low | high | complements of bits 0 to 31 | 40 to 55 |
| 3 | low | low | complements of bits 16 to 31, then bits 0 to 15 | 56 to 63 and 0 to 7 |

The edge then lies 8 to 24 places into the window, and s is the window's start plus its ones, each half of the corrected bits counted as ones or as zeros. f5, the top bit of s, selects the coarse count. With f5 low the cycle k is the count of the thresholds at 48, 112, 176 and 240 that are set, and with f5 high it is the count of those at 16, 80, 144 and 208, less one. k runs from -1 to 4, and D is 64k + s for k from 0 to 3. At k = -1 D is 0 and at k = 4 it is 255, with OVR high in both cases. OVR therefore switches at the fine code's own wrap, and each threshold has 16 LSB of margin.

## Checking it

encoder8_tb drives the encoder directly with the ideal comparator pattern of a code, in six simulations:

| record | codes | coarse thresholds | fine comparators |
| --- | --- | --- | --- |
| sweep_wrong_comparators | 0 to 255 | ideal | ideal, each single one flipped, each adjacent pair flipped (31 and 0 among them) |
| coarse_early | 0 to 255 | all 15 LSB low | ideal |
| coarse_late | 0 to 255 | all 15 LSB high | ideal |
| coarse_swept | 0 to 255 | each shifted by -15 to +15 LSB, cycling from code to code | ideal |
| below_full_scale | -128 to -1 | as coarse_swept | ideal, fine code in the upper half |
| above_full_scale | 256 to 383 | as coarse_swept | ideal, fine code in the lower half |

Beyond full scale the fine code runs on from the wrap to the middle of the ring and holds there, which stands for the folding signals holding their levels beyond G0 and G35. Codes -128 and 383 lie near -800 and +800 mV, twice full scale.

Every word with ideal comparators must read its code, clamped to 0 or 255 with OVR high outside full scale. A word with OVR high must read 0 or 255. A single wrong comparator with two or more right comparators between it and the edge must leave D unchanged, because the majority removes it. A word with OVR high reads as code 256 or -1 in the errors, so a wrong comparator that sets OVR at code 255 costs one code. The bench prints words_checked (the words with ideal comparators), failures, largest_single_error and largest_pair_error.

The planted fault tests/faults/encoder8_bubble_term.patch drops the majority's term that joins each comparator's two neighbours.

| run | words_checked | failures | largest_single_error | largest_pair_error |
| --- | --- | --- | --- | --- |
| `SIGNOFF_DIR=/tmp/x python3 benches/encoder8_tb.py` | 1,280 | 0 | 1 | 3 |
| the same on a scratch copy with encoder8_bubble_term.patch | 1,280 | 3,584 | 2 | 3 |

A single wrong comparator next to the edge moves D by one code, and the pair error of 3 comes from a pair with one right comparator between it and the edge, which the majority joins to the edge, as in SLIF's encoder. The design review of the 8-bit plan allows 1 and 6 codes (finding S9).

encoder8_reset is SLIF's reset test on encoder8, with 40 bits of pseudo-random comparator inputs. `SIGNOFF_DIR=/tmp/x python3 benches/encoder8_reset.py` printed unknown_outputs = 0 over 94 words. `make cosim` also compiles benches/encoder8_cosim.sv, the wrapper for d_cosim, to build/cosim/encoder8_cosim.vvp.
