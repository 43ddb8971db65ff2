# Comparator offsets in the DC linearity rows

frontend_dc took its transition levels at the ring taps, so the comparators' own offsets never reached the DNL and INL rows. The levels now come from each comparator's master outputs (mp - mn) with the clock held, where the master tracks its input. The ring-tap figures stay printed as ring_dnl_max_lsb and ring_inl_max_lsb, and comparator_shift_sigma_lsb gives the spread of the master levels about the ring levels.

With the single Nx=1 preamp pair, the first two mismatch samples at tt shifted the levels by 0.12 and 0.09 LSB sigma, and sample 1 reached 0.49 LSB of DNL against 0.18 LSB at the ring taps.

Cause: one Nx=1 unit a side gives the preamp pair about 3.7 mV of offset sigma, and the master pair adds about 1.2 mV through the preamp's gain of 3. With the front end's gain of about 3.5 this is about 0.1 LSB at the input, and adjacent transitions come from different comparators.

Fix: the preamp takes four separate Nx=1 units a side, which halves the pair's offset, because the kit draws one area error an instance. Its gain, tail and loads are unchanged, so the master's headroom at 2.3 V stays as it was. The preamp's input capacitance grows fourfold.

| figure (frontend_dc, tt, schematic) | one unit a side | four units a side |
| --- | --- | --- |
| comparator_shift_sigma_lsb, sample 1 | 0.119 | 0.063 |
| dnl_max_lsb, sample 1 | 0.490 | 0.288 |
| inl_max_lsb, sample 1 | 0.437 | 0.371 |
| comparator_shift_sigma_lsb over 20 samples | not run | 0.038 to 0.089 |
| dnl_max_lsb over 20 samples | not run | 0.249 to 0.416 |

The front end draws the same mismatch in both versions (the ring-tap figures of sample 1 agree to 0.001 LSB), and only the comparators' draws differ. The comparator bench gives 0.64, 0.76 and 0.59 ns of delay at tt, slow and fast and no wrong decision with the wider preamp. The larger input slows the ring, though. The ring_delay, folder_knee, stage_headroom and frontend_ac benches load each fine signal with a stand-in pair of the preamp's size, now four units a side, and at tt (schematic) they give:

| figure | single unit a side | four units a side | four units, 50 uA stand-in tail |
| --- | --- | --- | --- |
| ring_delay.delay_spread_ps | 13.1 | 34.0 | 30.1 |
| frontend_ac.bw_ghz | 0.59 | 0.49 | 0.50 |
| frontend_ac.coarse_delay_diff_ps | 227 | 293 | 286 |

The stand-in's 100 uA tail is twice the preamp's, and the last column shows that the junction capacitance, not the tail current, sets most of the change. Whether the lower bandwidth and wider delay spread cost SNDR at 97 MHz is for the model to show. ladder_dynamic has no stand-in load and is unchanged.
