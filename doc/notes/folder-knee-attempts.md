# Folder linearity and knee against the present architecture

With the gain stage's 0.4 V swing and the folder loads driving the ring directly, no folder design meets both folding-signal targets (linearity error at most 2 % within 37.5 mV of a crossing, knee at most 50 mV). Three attempts were simulated. One meets the knee at every corner and one meets the linearity at tt and fast, each at a large cost to the other target and to gain or bandwidth. The two limits below explain why, and neither can be moved from spice/folder.spice alone. None of the attempts is in spice/.

## Limits

### The ring's share of a driver node

folder_knee reads the folding signal at the folder outputs, which are also the ring's drivers. At DC the ring is a resistive network, so FA's differential output is a weighted sum of FA's own fold and those of its two ring neighbours, FB+ and FD-, which are the same fold shifted by +50 and -50 mV. FC cancels. If w is each neighbour's weight, the own weight is 1 - 2w. Take F as one folder's own output, odd about its crossing and at its limit Fmax 100 mV from it. Then 50 mV from the crossing the signal is (1 - 2w) F(50) + w Fmax, and 100 mV out it is (1 - 2w) Fmax + 2w F(50). Their ratio is largest, 1 - w, when F has already reached Fmax at 50 mV. So the knee exceeds 50 mV, whatever the folder, unless w is at most 0.1. With a folder that is not fully limited at 50 mV, w must be smaller still (0.05 for a fold that has reached 94 % there).

| folder load | ring segment | neighbour weight w | bound on the level at 50 mV |
| --- | --- | --- | --- |
| 1.6k (landed) | 800 ohm (landed) | 0.167 | 0.83 of the limit |
| 800 ohm | 800 ohm | 0.125 | 0.88 |
| 1.6k | 2.4k | 0.100 | 0.90 |
| 800 ohm | 2.4k | 0.063 | 0.94 |
| 800 ohm | 4.8k | 0.036 | 0.96 |

The weight is w = d1 / (d0 + 2 d1), with d1 / d0 = r / (1 + 2r), where r is the folder load over the ring's resistance between neighbouring drivers. The landed ring and loads hold the knee above 50 mV for any folder. The folder alone can lower w only through its load, and keeping the gain then takes the current up in proportion. At 533 ohm (w = 0.1) the folders would draw three times their current, about 12.5 mW more, which breaks the 60 mW budget.

### The folder pair's drive

A degenerated pair with tail I and degeneration RE a side steers y of its current as Vd = y RE + 2 VT atanh(y / I). For the fold to be linear within 2 % over 37.5 mV and have reached 90 to 94 % of its limit at 50 mV, with an ideally linear stage ahead of it, the pair needs these values at 27 C.

| fold at 50 mV | I x RE | pair drive at 50 mV | linearity error |
| --- | --- | --- | --- |
| 90 % | 52 mV (landed) | 123 mV | 6.0 % |
| 90 % | 207 mV | 262 mV | 2.3 % |
| 90 % | 310 mV | 355 mV | 1.6 % |
| 94 % | 310 mV | 381 mV | 1.9 % |
| 94 % | 414 mV | 479 mV | 1.5 % |

The gain stage gives about 150 mV at 50 mV from its crossing (gain 3.0 at tt), so the pair needs about 2.5 times the present drive, and the stage must stay linear up to it. Each input pair of a quad sees half the input, so the stage compresses little at 50 mV but its output is bounded by its 0.4 V saturated swing. Its swing cannot grow within the headroom at 2.3 V and -20 C, because the cascode's base-collector junction is already forward biased by about 0.4 V at the low output at fast, and the stage's high output is held 0.25 V below AVDD to keep the folder pairs out of saturation (stage-headroom.md). A second gain stage inside the folder would need one more Vbe in the same stack, which is why the followers were removed (folder-followers.md).

## Attempts

Every run is folder_knee or stage_headroom on the extracted core with the schematic bias, folder and ring, in copies of signoff's run folders with only the cells changed. The folder_knee figures below are at tt, slow and fast. stage_headroom was run at slow (-20 and 85 C) and fast (85 and -20 C), and frontend_ac at tt. The ring delay spread is ring_delay's own figure with the ring that the attempt uses. That bench drives the ring from 1.6k, and a copy with 800 ohm drivers gave the same spreads with every delay about 50 ps shorter.

| attempt | change | linearity error | knee | folder gain | stage gain |
| --- | --- | --- | --- | --- | --- |
| landed | | 5.74 / 9.48 / 3.96 % | 63.0 / 60.4 / 66.0 mV | 3.49 / 4.13 / 2.95 | 3.00 / 3.44 / 2.57 |
| F1, degeneration | RE 400 to 1.4k ohm a side (w = 2 um, l = 10.53 um) | 1.92 / 2.39 / 1.90 % | 72.0 / 68.9 / 72.8 mV | 2.03 / 2.38 / 1.63 | unchanged |
| F2, low-impedance drive | loads 800 ohm (l = 5.90 um), two 125 uA tail units under each pair and the dummy, RE 80 ohm (w = 4 um, l = 0.96 um), ring segments 4.8k with series 9.64k and 2.91k | 14.7 / 20.6 / 9.92 % | 39.4 / 31.9 / 49.3 mV | 7.24 / 9.32 / 5.49 | 2.98 / 3.42 / 2.56 |
| F3, gain split | stage degeneration 100 to 50 ohm (input core), loads 800 ohm, two tail units, RE 450 ohm (l = 3.20 um), ring segments 2.4k with series 5.00k and 1.45k | 3.35 / 4.87 / 2.49 % | 60.8 / 52.1 / 69.0 mV | 3.59 / 4.29 / 2.90 | 3.28 / 3.82 / 2.77 |

| attempt | ring delay spread | fine-path bandwidth, delay (tt) | least folder tail VCE, slow | largest VCE | folder current |
| --- | --- | --- | --- | --- | --- |
| landed | 34.0 / 42.9 / 26.6 ps | 0.475 GHz, 607 ps | 0.70 V | 1.38 V | 2.5 mA |
| F1 | as landed | 0.451 GHz, 643 ps | 0.64 V | 1.35 V | 2.5 mA |
| F2 | 21.5 / 31.1 / 14.2 ps | 0.310 GHz, 868 ps | 0.70 V | 1.38 V | 5.0 mA |
| F3 | 5.35 / 8.44 / 3.29 ps | 0.431 GHz, 685 ps | 0.66 V | 1.32 V | 5.0 mA |

F1 is the linearity fix within spice/folder.spice. More degeneration widens the pair's linear range, so the error falls, but the knee moves out and the gain falls by 42 to 45 %. At slow the error bottoms out at 2.03 % (RE 1.8k, gain 1.97), where the stage's own compression takes over, while at fast it rises again above 1.4k (2.21 % at 1.6k), so no single value meets 2 % at every corner.

F2 meets the knee at every corner. Halving the loads at twice the current keeps the output swing, and 19.2k between drivers cuts the neighbour weight to 0.036. The fold is then nearly bare, so its linearity error rises to 10 to 21 %, the front end loses 35 % of its bandwidth, and the ring's p = 1 and p = 3 taps split by 21 ps at tt, because in so resistive a ring the wave's direction sets their delays. With 3.2k segments and RE 40 ohm the knee at fast is 48.8 mV, still with 12 % error.

F3 takes the 8 to 11 % more stage gain that halving its degeneration gives, with the folder at the landed gain. The linearity error improves at every corner and the knee at tt and slow, but the knee at fast is 3 mV worse, and both targets still miss.

With the ring open (100k segments), the folder alone at tt gives 8.95 % and 42.6 mV at the landed RE, 3.52 % and 57.9 mV at 800 ohm, and 1.55 % and 73.3 mV at 1.6k. So even without the ring, the stage's drive allows only one of the two targets.

## What would meet both

The fold needs a pair drive of about 0.35 to 0.5 V at 50 mV from the crossing (about 2.5 times the present drive, linear), pair degeneration of 0.3 to 0.4 V at its tail current, and ring drivers at a sixth or less of the ring's resistance between them. The first needs a gain stage with more swing or a level shift between the stage and the folder, which does not fit the stack at 2.3 V and -20 C. The last needs followers, which do not fit for the same reason, or three times the folder current. Those are changes to the architecture and to the drawn input core.

## Not run

The whole converter, frontend_dc (DNL and INL), gain_offset, ladder_dynamic, the model, frontend_ac at slow and fast, and stage_headroom at tt were not run with these cells. F3's stage change was made in a copy of the extracted input-core netlist (all 64 degeneration resistors at w = 4 um, l = 0.5 um), not in tools/gen_input_core.py or the layout. The power of F2 and F3, 6.25 mW more at tt from the doubled folder current, is arithmetic, not a converter run. The pair drive table is a calculation for an ideal pair, not a simulation.
