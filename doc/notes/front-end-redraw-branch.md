# Front-end redraw with rsil folder tails: not landed

The branch redraw-rsil holds one redraw of the front end that was meant to land together, so that CI's fixed-seed set moves once. Its whole CI run fails, so this tree keeps the cells of commit 862b197, and you can take the branch as the starting point of the next attempt.

## What the branch changes

| cell | change | why |
| --- | --- | --- |
| bias | REFT port; VCAS from a 1.40k over 5.74k divider between AVDD and REFT | input headroom at 2.3 V (the note Gain-stage input headroom: three attempts) |
| bias | 100k rhigh across the VBH reference's collector diode (xrr1d) | a DC path for cr1 at the zero start (the note Operating points that depend on the mismatch draw) |
| input_core | common-mode resistors at l=13.1u (0.20 V drop); 60.1 pF of tap decoupling, LT6's 36 pF as five squares, the large capacitors drawn over the stage arrays | input headroom; the dynamic ladder tap error (the note Dynamic ladder tap error: three attempts) |
| folder | tail emitter resistors in rsil (3.1k), degeneration 339 ohm | the edge transitions over temperature (the note Edge transitions over temperature) |
| benches | REFT driven wherever the bias cell is; the mismatch rows at slow and fast in signoff/long/slif_long.toml with make mismatch_slow and make mismatch_fast; the design target inl_corners | |

## What it gives

From the whole `.ci/run` of commit b04d6f7 on a clean clone (2,279 s, 217.7 CPU minutes on an 8-core 2.45 GHz machine, about 73 minutes and 420 CPU minutes on the budget's machine), extracted core:

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| ENOB, converter_sine | 6.005 | 5.712 | 5.766 |
| highest VCE, converter_sine | 1.328 V | 1.320 V | 1.464 V |
| highest VCE, powerup | 1.364 V | 1.459 V | 1.437 V |
| peak INL without mismatch (frontend_dc) | 0.154 LSB | 0.364 LSB | 0.373 LSB |
| least gain-stage input VCE, corner and -20 and 85 C | 0.579 V | 0.412 V | 0.744 V |
| dynamic ladder tap error | 0.127 LSB | 0.135 LSB | 0.126 LSB |

In the same run, over CI's 20 samples at tt, the peak INL is 0.483 LSB at worst (sample 15) and the peak DNL 0.423 LSB (sample 6), and gain_offset's sigma over 30 samples is 0.856 mV. The input headroom and ladder tap error targets are met, and the worst corner's INL without mismatch falls from 0.485 to 0.373 LSB, short of the 0.30 LSB target for the reason that the note on edge transitions gives.

## Why it does not land

The CI run of b04d6f7 ends with SIGNOFF FAIL for slif, and both causes are rows that were met before:

- clock_stopped lost its operating point at fast and at fast and 85 C (the transient's operating point, with 'singular matrix' at core resistors' internal nodes), so vce_clock_stopped and clock_stopped_vbh have no value there. Which clock_stopped point fails moved with every small change of the netlist (the notes on the folder tail series resistors and on the operating points).
- overrange_mismatch: sample 18 of the new fixed-seed set sets D or OVR wrong at one of the eight points beyond full scale. The OVR thresholds follow the ladder's span, so a draw with a wide or narrow span moves them past the ±410 mV points (review finding R33).

The earlier CI run of commit e8bb6d3 failed too, on folder_offset and clock_stopped, from 600 ohm series resistors in the folder tails that the branch then took out, and its powerup deck reached 1.489 V on the VBL reference from a 100k path across that reference's diode, also taken out (doc/notes/ci-history.md on the branch).

## Long records on the branch

On commit e8bb6d3 (which still had the folder tails' series resistors), `make mismatch_fast` gave 20 of 20 samples, 5 over 0.6 LSB of INL (worst 0.874) and none over 0.5 LSB of DNL, and `make mismatch_slow` gave 17 of 20 samples with figures (samples 12, 15 and 16 lost their operating point), one over 0.6 LSB (0.604). gain_offset's 100 draws with seed 1009 converged in all 100 (0.762 mV). None of these was run on b04d6f7.

## Next

The operating point of the whole converter with the clock held, and of the mismatch samples at slow, needs a cause found before any redraw lands, because each small change moves which run fails. On copies of the lost slow samples, IREF and cr1 started at their levels, or `.option itl2=500`, each converged a sample that had failed (the note on the operating points). The overrange sample needs the span's sources measured on the new set.
