# Coarse quad tails tied to the ladder

In the first front-end DC run the ladder's top segment carried 2.89 mA and its bottom 2.0 mA, so the tap span was 0.49 V instead of 0.40 V, and the coarse quads had no output current.

Cause: the coarse quad's tail nodes were named ta and tb, and its tap ports TA and TB. SPICE names are not case sensitive, so both tails sat on the ladder taps and pulled 0.9 mA out of the ladder.

Fix: the tail nodes are tla and tlb. The span is 0.400 V and the coarse thresholds land at -99.5, +99.5, -298.5 and +298.5 mV (front-end DC, tt, schematic).
