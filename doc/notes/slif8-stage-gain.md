# SLIF8 gain stage short of twice SLIF's gain

The SLIF8 matching budget asks for twice SLIF's stage gain at SLIF's 0.4 V saturated swing. A degenerated pair cannot give it. The swing fixes the tail current times the load at 0.2 V, and the small-signal gain of a quad is the load over the pair's own re plus the degeneration, so even with no degeneration the gain is at most 0.2 V over 2VT, about 3.9. Halving the degeneration raises the gain by about 8 %, and only a larger swing doubles it.

The first cut of input_core8 takes half of SLIF's degeneration drop (37.5 ohm a transistor, 5.75 mV at the 153 uA tail) and keeps the 0.4 V swing (1.30k loads at 307 uA a stage). The figures below are the gain of G18 at its crossing from the input_core8_dc bench at tt, on the merged schematic, with only the named resistors changed in a scratch copy of the core.

| degeneration a transistor | loads | saturated swing | stage gain | largest crossing distance from the endpoint line |
| --- | --- | --- | --- | --- |
| 67 ohm (10.3 mV) | 1.30k | 0.4 V | 3.15 | 0.049 LSB |
| 37.5 ohm (5.75 mV), taken | 1.30k | 0.4 V | 3.39 | 0.050 LSB |
| about 2 ohm | 1.30k | 0.4 V | 3.73 | 0.051 LSB |
| 37.5 ohm | 2.61k | 0.8 V | 6.78 | 0.050 LSB |

Doubling the loads gives the budget's gain but doubles the swing, which SLIF's headroom does not allow (the note "Folder linearity and knee against the present architecture"). With the taken stage the folders' and combiners' offsets are divided by about 1.1 times SLIF's stage gain rather than twice it, so the matching budget's folder and combiner rows must be set again before the folder and combiner cells are sized.

input_core8_dc was run again on SLIF's bias cell with its REFT port, VCAS from a divider between AVDD and REFT and 100k across the VBH reference's diode (a scratch configuration that includes signoff/slif8.toml and lists the bench, `signoff sim ... input_core8_dc --corner tt`, merged schematic). It gives a stage gain of 3.389 and a largest crossing distance of 0.0499 LSB, the figures of the taken stage above.

With SLIF's bias cell of commit 442aef0, whose VBH reference resistors are 0.17 % shorter, the same run (a scratch configuration that includes signoff/slif8.toml and lists the bench, `signoff sim ... input_core8_dc --corner tt`, merged schematic) gives a stage gain of 3.385, a largest crossing distance of 0.0497 LSB and a span error of -0.37 % (span_error_pct; the run before the change did not record it). combiner8_dc in that commit's CI run still gives its 9 crossings at every corner.
