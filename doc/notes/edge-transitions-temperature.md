# Edge transitions over temperature

Transition 63 lies one LSB beyond G15's crossing, between folder D's crossing there and a folder-A crossing at +425 mV that no stage makes, so its level is set where three quarters of folder D's slope meets a quarter of folder A's limit. Transition 1 mirrors it with folder D's limit against folder A's slope near G0. Every interior transition interpolates between two real crossings and does not depend on the slope. The edge offset from G15's crossing is L/(3s), with L the folder limit and s the slope from the input to the folding signal:

    L / s = (2 VT + I_f R_f) (2 VT + I_s R_s) / (I_s R_L)

The first factor is the folder pair's linear range (tail I_f, degeneration R_f), the second the gain stage's (tail I_s, degeneration R_s), and I_s R_L is the stage's saturated swing. IREF tracks 1/rsh, so every current times its rppd resistor holds over the corners, and L/s rises with VT. The stage's share of VT is 0.82 (re of 450 ohm against 100 ohm) and the folder's 0.51 (414 ohm against 400 ohm), so L/s rises about 25 % from 27 to 85 C.

You read the edges against the least-squares line through transitions 2 to 62, in LSB of that line. A positive figure means outside for transition 63, and transition 1 is its mirror to within 0.002 LSB in every run below.

## Before the change

frontend_dc's decks of `signoff sim signoff/slif.toml frontend_dc --corner tt --samples 0 --at temp=-20,27,85` on the tree before the redraw (the circuit of commit 862b197, extracted core), and the slow and fast decks made from the tt deck with the corner's model sections, supply and temperature:

| deck | transition 63 | peak INL, endpoint | peak INL, transitions 2 to 62 | LSB |
| --- | --- | --- | --- | --- |
| tt, -20 C | 0.165 inside | 0.354 | 0.211 | 12.867 mV |
| tt, 27 C | 0.094 outside | 0.196 | 0.141 | 12.492 mV |
| tt, 85 C | 0.520 outside | 0.528 | 0.194 | 12.039 mV |
| slow (ss, 2.3 V, -20 C) | 0.157 inside | 0.341 | 0.205 | 12.526 mV |
| fast (ff, 2.7 V, 85 C) | 0.467 outside | 0.485 | 0.183 | 12.396 mV |

## Attempts

Each attempt was run on scratch copies of those decks, with the cells edited in the copied cells.spice. None but the last is in spice/.

| attempt | change | transition 63 at tt, -20 / 27 / 85 C | peak INL at tt, -20 / 27 / 85 C | headroom at 2.3 V and 85 C |
| --- | --- | --- | --- | --- |
| A, stage current set by hand (diagnosis) | the VBL reference's mirror resistor scaled so the stage tails carry 0.76 x at -20 C and 1.19 x or 1.33 x at 85 C | 0.046 outside / 0.094 / 0.314 (1.19 x), 0.207 (1.33 x) | 0.160 / 0.196 / 0.361, 0.279 | the stage swing grows with the current |
| A, folder current set by hand (diagnosis) | folder tails 0.85 x at 85 C | - / - / 0.427 | - / - / 0.456 | |
| B | rsil (3100 ppm/K) as the VBL reference's emitter resistor, so the stage tails run 0.90 x at -20 C and 1.10 x at 85 C, and rsil folder tails (1.16 x and 0.85 x) | stopped / 0.095 / 0.276 | stopped / 0.196 / 0.336 | with 339 ohm folder degeneration and the common-mode drop cut to 0.16 V (xrcm l=10.5u) to give the cascodes back: cascode 0.220 V at slow and 85 C, folder pairs 0.234 V at fast and -20 C |
| C | B with a sink of about 40 % of the VBL reference's current, on VBH through rsil, pulled from the reference's collector, so the stage tails run 0.83 x and 1.18 x (C1) or 0.76 x and 1.25 x (C2) at -20 and 85 C | 0.118 outside / 0.124 / 0.231 (C1), stopped / 0.103 / 0.147 (C2) | 0.201 / 0.216 / 0.303 (C1), stopped / 0.202 / 0.242 (C2) | C2 with the common-mode drop cut to 0.12 V (xrcm l=7.8u): cascode 0.198 V at slow and 85 C, folder pairs 0.247 V at slow and -20 C |
| D, landed | rsil folder tails alone, and the folder degeneration cut from 400 to 339 ohm so the edges sit as far inside at -20 C as outside at 85 C | 0.171 inside / 0.015 / 0.347 | 0.364 / 0.154 / 0.396 | no loss: folder pairs 0.298 V or more |


The stage attempts hold the edges: 0.76 x at -20 C and about 1.3 x at 85 C keep transition 63 within 0.1 LSB of its 27 C level. They cannot land, because the stage swing grows with the current. At 2.3 V and 85 C the redrawn stack (0.20 V common-mode drop, VCAS from REFT) leaves 0.411 V on the inputs and 0.262 V on the cascodes, and their sum with the swing and the common-mode drop is fixed by AVDD less the top of the input range (1.67 V) plus the input Vbe, 1.27 V there. Every millivolt of extra swing at 85 C comes off the cascodes or, through a smaller common-mode drop, off the folder pairs, which then fall to 0.23 V at 2.7 V and -20 C. Held at a fixed swing, a pair's gain over its swing is 1/(2 VT + I R), so no bias law or degeneration holds the stage's gain without more swing. The folder's share can be held without headroom, because a folder tail that falls with temperature keeps 2 VT + I_f R_f nearly flat and lowers the folder loads' drop where the folder pairs have least VCE.

## Landed

The folder tails' emitter resistors are rsil (3.1k, 448 squares at 1 um) in place of rppd, so each tail falls 15 % from 27 to 85 C and rises 16 % at -20 C, and the folder degeneration is 339 ohm. IREF is unchanged. rsil spreads 14 % over the corners against rppd's 10 %, so the folder limit holds within 4 % over the corners.

On the redrawn core (0.20 V common-mode drop, VCAS from REFT, 60.1 pF of tap decoupling), `signoff sim signoff/slif.toml frontend_dc ladder_dynamic folder_knee --corner tt,slow,fast --samples 0` gave these figures, extracted core:

| corner | transition 63 | peak INL, endpoint | peak DNL | peak INL, transitions 2 to 62 |
| --- | --- | --- | --- | --- |
| tt | 0.016 outside | 0.154 | 0.142 | 0.158 |
| slow | 0.171 inside | 0.364 | 0.216 | 0.216 |
| fast | 0.317 outside | 0.373 | 0.228 | 0.169 |

The scratch decks of attempt D on the core before the redraw gave 0.364 and 0.396 LSB at tt and -20 and 85 C (transition 63 0.171 inside and 0.347 outside). The design target of 0.30 LSB at every corner is not met, and the project's row inl_corners stands in the pending list with these figures. The worst corner falls from 0.485 to 0.373 LSB. The rest of the hot-side drift is the gain stage's, which the headroom at 2.3 V and 85 C does not allow to be compensated.

stage_headroom at every corner's supply and -20, 27 and 85 C gives at least 0.412 V on the inputs, 0.262 V on the cascodes and 0.298 V on the folder pairs (the same run, with 600 ohm in the folder tails' collectors that were taken out afterwards, doc/notes/folder-tail-series-resistor.md; they do not move these three figures). Without those resistors the highest DC VCE at fast and 85 C is 1.416 V (a copy of stage_headroom's deck with the rsil tails, before the degeneration change). The CI run that the README records gives the transient figures of the landed circuit.

The rsil tails cost matching. rsil's mismatch model gives each resistor its own 1.2 % sigma, and a tail current's error moves the folder's crossing because the limiting pairs and the dummy cancel there, so folder_offset's sigma rose from 1.36 to 2.19 mV at the stage outputs (`signoff sim signoff/slif.toml folder_offset --corner tt`, 20 samples). Over CI's 20 samples at tt the peak INL still fell, from 0.561 to 0.517 LSB in the CI run of commit e8bb6d3 and to 0.482 LSB on the set that the landed circuit draws (CI run of commit 442aef0), because the edges moved in. On that set folder_offset's sigma is 1.73 mV.

The folder rows move with the degeneration: folder_knee gives a knee of 62.3, 60.8 and 64.2 mV and a linearity error of 6.93, 10.01 and 4.91 % at tt, slow and fast, against 62.9, 61.0 and 65.2 mV and 5.83, 9.45 and 4.01 % before. Both rows were missed before and stay pending.

## At -20, 27 and 85 C on the landed circuit

`signoff sim signoff/slif.toml frontend_dc --corner tt --samples 0 --at temp=-20,85` on commit 442aef0 (the landed circuit, whose VBH reference resistors are also 0.17 % shorter, doc/notes/overrange-beyond-full-scale.md), extracted core, and the tt deck of that commit's CI run at 27 C. The deck at -20 C ran beside the CI run at a lower priority, passed signoff's 20 minutes of wall time and was run again by hand in its folder (`SPICE_USERINIT_DIR` as in the tool notes, 845 s of CPU, with gmin stepping at 12 of its points), with the bench's post script on its output. The edges are read against the least-squares line through transitions 2 to 62, as above.

| deck | transition 63, before | transition 63, landed | peak INL, endpoint, before | peak INL, endpoint, landed | peak INL, transitions 2 to 62, landed |
| --- | --- | --- | --- | --- | --- |
| tt, -20 C | 0.165 inside | 0.168 inside | 0.354 | 0.360 | 0.216 |
| tt, 27 C | 0.094 outside | 0.018 outside | 0.196 | 0.157 | 0.158 |
| tt, 85 C | 0.520 outside | 0.352 outside | 0.528 | 0.400 | 0.175 |
| slow (ss, 2.3 V, -20 C) | 0.157 inside | 0.164 inside | 0.341 | 0.359 | 0.218 |
| fast (ff, 2.7 V, 85 C) | 0.467 outside | 0.320 outside | 0.485 | 0.375 | 0.168 |

The rsil tails take the hot edge in by about a third and leave the cold edge where it was, so the spread of transition 63 over temperature at tt falls from 0.685 to 0.520 LSB. The 0.30 LSB target is missed at -20 and 85 C at tt, as at slow and fast.

The same two decks set OVR wrong at two of the eight points beyond full scale each: the OVR thresholds, which follow the ladder's span, lie at +/-410.96 mV at -20 C and +/-384.35 mV at 85 C against +/-398.99 mV at 27 C (+3.0 % and -3.7 %). That is the span's own temperature law, not the edges' (doc/notes/span-temperature.md).
