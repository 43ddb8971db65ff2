# What moved the fast mismatch set on the keep-alive cells

With the gain stages' keep-alive resistors (commit 78a3e09) a held-out seed of 20 frontend_dc samples at fast went from 0 to 4 samples over 0.5 LSB of DNL and from 0.777 to 0.931 LSB of worst INL. That commit changed three things that could act on a DC sweep with mismatch: the 32 keep-alive resistors' own mismatch, their current in the gain stages' loads, and LT9 to LT13's decoupling (0.3 and 0.4 pF to 1.0 pF). It also added 32 instances that draw mismatch.

## What was run

CI's 20 fixed-seed samples at fast, as `make mismatch_fast` runs them (`signoff sim signoff/long/slif_long.toml frontend_dc --corner fast`), with `--schematic` and two jobs each, in four worktrees of commit a3d194a (the landed cells), each with one change to build/spice/input_core_units.spice and nothing else:

| copy | change | what it separates |
| --- | --- | --- |
| landed | none | |
| mismatch out | every keep-alive resistor w=50u l=3970u in place of w=0.5u l=36u: about 11,000 times the area, 108k in place of 117k at 2.5 V (operating points of one resistor each) | the resistors' own mismatch, with every device's draw in the same order |
| current out | l=36000u: a thousandth of the current, and a draw about 32 times smaller | their current, against the copy above |
| decoupling | LT9 to LT13 at 0.3 pF (14.1 um squares); first three samples only | the decoupling |
| mm_ok = 0 | the kit's switch that turns an instance's mismatch off, on the 32 resistors; samples 1, 2, 3 and 5 only (stopped before sample 4 ended) | what a change in the order of the draws does |

The schematic's units draw in another order than the extraction's, so these figures are not those of the extracted set that make mismatch_fast records; each copy is compared with the landed copy on the same netlist. Each cell is LSB / peak DNL / peak INL / D or OVR wrong beyond full scale; "lost" is a run whose sweep stopped (the operating point, or a point of the sweep, failed to converge), and an empty cell was not run.

| sample | landed | mismatch out | current out | mm_ok = 0 | decoupling |
| --- | --- | --- | --- | --- | --- |
| nominal (no mismatch) | 12.4715 / 0.250 / 0.396 / 0 | 12.4716 / 0.251 / 0.396 / 0 | 12.4702 / 0.247 / 0.392 / 0 | 12.4715 / 0.250 / 0.396 / 0 | 12.4715 / 0.250 / 0.396 / 0 |
| 1 | 12.4639 / 0.328 / 0.462 / 0 | 12.4663 / 0.331 / 0.490 / 0 | 12.4639 / 0.331 / 0.490 / 0 | 12.4301 / 0.409 / 0.481 / 0 | 12.4639 / 0.328 / 0.462 / 0 |
| 2 | 12.4824 / 0.262 / 0.536 / 0 | 12.4818 / 0.263 / 0.503 / 0 | lost | 12.4270 / 0.406 / 0.469 / 0 | 12.4824 / 0.262 / 0.536 / 0 |
| 3 | 12.5691 / 0.293 / 0.652 / 0 | 12.5738 / 0.294 / 0.664 / 0 | 12.5706 / 0.290 / 0.655 / 0 | 12.4960 / 0.351 / 0.520 / 0 | 12.5691 / 0.293 / 0.652 / 0 |
| 4 | 12.6433 / 0.441 / 0.722 / 0 | 12.6395 / 0.442 / 0.711 / 0 | 12.6369 / 0.441 / 0.709 / 0 |  |  |
| 5 | lost | 12.5449 / 0.423 / 0.530 / 0 | 12.5443 / 0.420 / 0.534 / 0 | 12.5744 / 0.592 / 0.763 / 0 |  |
| 6 | 12.4904 / 0.486 / 0.513 / 0 | 12.4877 / 0.489 / 0.512 / 0 | 12.4862 / 0.491 / 0.509 / 0 |  |  |
| 7 | 12.4546 / 0.364 / 0.555 / 0 | 12.4628 / 0.363 / 0.542 / 0 | 12.4620 / 0.360 / 0.542 / 0 |  |  |
| 8 | 12.5473 / 0.299 / 0.520 / 0 | 12.5477 / 0.296 / 0.550 / 0 | 12.5480 / 0.297 / 0.551 / 0 |  |  |
| 9 | 12.6936 / 0.452 / 0.614 / 0 | 12.6894 / 0.451 / 0.589 / 0 | 12.6875 / 0.447 / 0.588 / 0 |  |  |
| 10 | 12.5378 / 0.456 / 0.607 / 0 | 12.5294 / 0.441 / 0.623 / 0 | 12.5316 / 0.439 / 0.622 / 0 |  |  |
| 11 | 12.4661 / 0.445 / 0.376 / 0 | 12.4722 / 0.445 / 0.384 / 0 | 12.4704 / 0.445 / 0.384 / 0 |  |  |
| 12 | 12.6242 / 0.468 / 0.748 / 0 | 12.6193 / 0.454 / 0.717 / 0 | 12.6177 / 0.452 / 0.717 / 0 |  |  |
| 13 | 12.5299 / 0.434 / 0.632 / 0 | 12.5184 / 0.435 / 0.611 / 0 | 12.5142 / 0.432 / 0.601 / 0 |  |  |
| 14 | 12.5455 / 0.298 / 0.930 / 0 | 12.5534 / 0.298 / 0.930 / 0 | 12.5516 / 0.294 / 0.927 / 0 |  |  |
| 15 | lost | 12.4430 / 0.330 / 0.485 / 0 | 12.4410 / 0.329 / 0.486 / 0 |  |  |
| 16 | 12.5901 / 0.434 / 0.533 / 0 | 12.5981 / 0.437 / 0.586 / 0 | 12.5943 / 0.439 / 0.580 / 0 |  |  |
| 17 | 12.5110 / 0.621 / 0.621 / 0 | lost | 12.5087 / 0.619 / 0.619 / 0 |  |  |
| 18 | 12.7556 / 0.403 / 0.629 / 0 | 12.7596 / 0.409 / 0.621 / 0 | 12.7579 / 0.411 / 0.621 / 0 |  |  |
| 19 | 12.5297 / 0.513 / 0.613 / 0 | 12.5200 / 0.498 / 0.595 / 0 | 12.5173 / 0.498 / 0.588 / 0 |  |  |
| 20 | 12.7349 / 0.420 / 0.759 / 0 | 12.7368 / 0.421 / 0.743 / 0 | 12.7345 / 0.417 / 0.738 / 0 |  |  |

## What it shows

- The decoupling moves nothing at DC: the three samples and the nominal deck read the same as the landed copy to the printed digit.
- Taking the resistors' own mismatch out moves each sample's peak INL by at most 0.054 LSB either way and its peak DNL by at most 0.015 LSB, and the LSB by at most 0.012 mV.
- Taking their current out as well moves the figures by at most 0.010 LSB (and the LSB by 0.004 mV) against the copy without their mismatch, so their current does nothing that matters.
- Switching their mismatch off with mm_ok = 0 moves far more than taking it out by area, so it changes the other devices' draws (the LSB, which the resistors' own mismatch moves by 0.012 mV at most, moved by 0.036 mV): it moved sample 1's LSB from 12.4663 to 12.4301 mV and its peak DNL from 0.331 to 0.409 LSB against the copy without their mismatch, which is nearly the same circuit with the draws in their order; over its four samples the peak DNL moved by up to 0.17 LSB and the peak INL by up to 0.23 LSB.

So the set moved because the 32 new instances re-drew every later device: the set at fast became another sample of the same spread. The resistors' own mismatch adds a few hundredths of an LSB to single samples, and no resistor is sized against it, because no resistor causes the move. The input core's redraw of the span changes instances again (doc/notes/span-temperature.md), so it draws all four long sets anew; make mismatch_fast, make mismatch_slow and make mismatch_slow_hot have run again on it, and make mismatch_long has not (doc/notes/span-temperature.md).

The landed copy lost samples 5 and 15 (sample 5's sweep stopped at -0.485 V on its way down, and sample 15's operating point failed, ngspice naming xbias.xqr1d in both), the copy without the current lost sample 2, whose sweep stopped at +0.21 V where its fallback operating point failed, and the copy without the resistors' mismatch lost sample 17's operating point, each again at xbias.xqr1d; make mismatch_fast on the extracted core of commit 41e4954 converged in every sample. The schematic copies' failures were not looked into further.
