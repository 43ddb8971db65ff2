# The ladder's span over temperature and process

The OVR thresholds and the full scale follow the ladder's span, the 20 ladder sinks' current times the 16 segments. At the three corners the span stays within about 1 % of 400 mV, but at tt it moves by +3.0 % at -20 C and -3.7 % at 85 C, so at tt and at either end of the temperature range OVR is wrong beyond full scale. No row sees it: frontend_dc runs each corner at its own temperature only, and the corners pair slow process with -20 C and fast process with 85 C, which cancel.

## What was run

| run | span or thresholds | ovr_errors |
| --- | --- | --- |
| frontend_dc at tt, 27 C, no mismatch (CI run of commit 862b197) | CLO -399.66 mV, CHI +399.67 mV, LSB 12.530 mV | 0 |
| the same deck at -20 C | -411.62 / +411.63 mV, LSB 12.798 mV | 2 |
| the same deck at 85 C | -385.01 / +385.01 mV, LSB 12.241 mV | 2 |
| frontend_dc at tt, no mismatch, commit 442aef0 (the landed circuit; doc/notes/edge-transitions-temperature.md) | -398.98 / +398.99 mV at 27 C, -410.95 / +410.96 mV at -20 C, -384.34 / +384.35 mV at 85 C | 0, 2 and 2 |
| clock_stopped's operating point at tt (CI run of commit b04d6f7), REFT less LT16 | 399.37 mV at 27 C, 411.42 mV at -20 C, 384.64 mV at 85 C | |
| scratch deck: the bias cell, the 20 sinks and the 16 segments, IREF from 1.2 V over the benches' rppd, no mismatch | tt: 410.2 / 398.1 / 383.4 mV at -20 / 27 / 85 C; slow process: 399.2 mV at -20 C, 387.8 mV at 27 C; fast process: 410.5 mV at 27 C, 394.8 mV at 85 C | |

## Cause

The span is (IREF R_ref / 4 - VT ln 4) x R_ladder / R_e, with R_ref the VBH reference units' resistors, R_e the sinks' emitter resistors and VT ln 4 the Vbe that the reference units give up at a quarter of a sink's current density. IREF R_ref is flat, because IREF follows 1/rsh. Three terms are not:

- VT ln 4, 36 mV of the 386 mV at 27 C, grows with absolute temperature: -2.0 % of sink current from 27 to 85 C.
- Each ladder segment is 0.69 um long and 20 um wide: of its 12.5 ohm about 3.5 ohm are its two contacts (the kit's 35 ohm um a contact), whose temperature coefficient is -950 ppm/K against the body's +170 ppm/K, and whose value has no process corner. The sinks' 3.5k are nearly all body. So R_ladder / R_e falls by 1.8 % from 27 to 85 C, and by 2.6 % at res_wcs (body +10 %) and rises by about 3 % at res_bcs.
- Together: -3.7 % at 85 C and +3.0 % at -20 C at tt; -2.6 % for slow process and +3.1 % for fast process at 27 C. At the slow corner (-20 C) and the fast corner (85 C) they cancel to within 1 %.

## Mismatch

The same scratch deck over 200 mismatch draws at tt gave a span sigma of 1.84 mV (0.46 %). Drawing it again with the mismatch of one group held off (mm_ok=0), which also moves the other groups' draws, puts about 1.5 mV of it in the bias cell (chiefly the four reference units' mean Vbe against the sinks', over the sinks' 0.35 V), 0.9 mV in the ladder's segments, 0.6 mV in the sinks' npn, 0.45 mV in the benches' IREF resistor and 0.4 mV in the sinks' resistors. More reference units would each run at a lower density and make VT ln N, and so the span's temperature law, steeper.

## What would fix it

Not done here, because each way changes more than the span:

- Ladder segments whose contacts carry a small share (longer and wider segments of the same resistance, in the drawn core), which removes both the process shift and the contacts' temperature law.
- A reference for the ladder sinks alone whose resistor carries the opposite laws: by first-order arithmetic about 28 % rsil and 9.5 % rhigh in R_ref would cancel both the process shift and the temperature law. On the shared VBH line it would move every other sink's current law as well (comparators, folder tails, coarse channel), so the ladder sinks would need their own line in the core.

Until then the datasheet states the full scale's temperature drift at typical process, and that OVR is judged at the three corners.
